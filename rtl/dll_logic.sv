`timescale 1ps/1ps
// The DLL's logic on clk_div: reset and input synchronisers, the register file and the
// sequencer. The register write strobe is asynchronous to clk_div; it passes two flops and
// an edge detector, so each strobe writes once, on the third or fourth clk_div edge after it
// rises, and STATUS counts the writes taken as their acknowledge.
module dll_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       early,
    input  logic       late,
    input  logic       lag,
    input  logic       lead,
    input  logic       alive,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic       inv,
    output logic [3:0] sel,
    output logic       centre,
    output logic       pd_en,
    output logic       clr,
    output logic       locked,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);
    localparam logic [1:0] A_MODE    = 2'd0;
    localparam logic [1:0] A_TAP_OVR = 2'd1;
    localparam logic [1:0] A_STATUS  = 2'd2;

    // reset
    logic rst_i_n;
    dll_reset_sync u_rst (
        .clk        (clk_div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_i_n)
    );

    // window inputs
    logic early_s, late_s, lag_s, lead_s, alive_s;
    dll_sync2 #(.WIDTH(5)) u_sync (
        .clk   (clk_div),
        .rst_n (rst_i_n),
        .d     ({early, late, lag, lead, alive}),
        .q     ({early_s, late_s, lag_s, lead_s, alive_s})
    );

    // Write strobe. Its flops leave reset with rst_n itself, two edges before the rest, so
    // that a strobe raised in those two cycles is taken on the first edge out of reset.
    logic we_meta, we_sync, we_seen, write;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            we_meta <= 1'b0;
            we_sync <= 1'b0;
            we_seen <= 1'b0;
        end else begin
            we_meta <= reg_we;
            we_sync <= we_meta;
            we_seen <= we_sync;
        end
    end

    assign write = we_sync && !we_seen;

    // MODE, TAP_OVR, write count
    logic       mode_fallback, mode_relock, mode_start_inv;
    logic       ovr_en, ovr_inv;
    logic [3:0] ovr_sel;
    logic [1:0] writes;
    logic       restart;

    assign restart = write && (reg_addr == A_MODE || reg_addr == A_TAP_OVR);

    always_ff @(posedge clk_div or negedge rst_i_n) begin
        if (!rst_i_n) begin
            mode_fallback  <= 1'b0;
            mode_relock    <= 1'b1;
            mode_start_inv <= 1'b0;
            ovr_en         <= 1'b0;
            ovr_inv        <= 1'b0;
            ovr_sel        <= 4'd0;
            writes         <= 2'd0;
        end else if (write) begin
            writes <= writes + 2'd1;
            if (reg_addr == A_MODE) begin
                mode_fallback  <= reg_wdata[0];
                mode_relock    <= reg_wdata[1];
                mode_start_inv <= reg_wdata[2];
            end else if (reg_addr == A_TAP_OVR) begin
                ovr_en  <= reg_wdata[7];
                ovr_inv <= reg_wdata[4];
                ovr_sel <= reg_wdata[3:0];
            end
        end
    end

    // sequencer
    logic [1:0] fail_code;
    logic       lol;
    logic [2:0] state;

    dll_seq u_seq (
        .clk            (clk_div),
        .rst_n          (rst_i_n),
        .early          (early_s),
        .late           (late_s),
        .lag            (lag_s),
        .lead           (lead_s),
        .alive          (alive_s),
        .mode_fallback  (mode_fallback),
        .mode_relock    (mode_relock),
        .mode_start_inv (mode_start_inv),
        .ovr_en         (ovr_en),
        .ovr_inv        (ovr_inv),
        .ovr_sel        (ovr_sel),
        .restart        (restart),
        .inv            (inv),
        .sel            (sel),
        .centre         (centre),
        .pd_en          (pd_en),
        .clr            (clr),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .fail_code      (fail_code),
        .lol            (lol),
        .state          (state)
    );

    // read-back
    logic unused_wdata;
    assign unused_wdata = &{1'b0, reg_wdata[6:5]};

    always_comb begin
        case (reg_addr)
            A_MODE:    reg_rdata = {5'd0, mode_start_inv, mode_relock, mode_fallback};
            A_TAP_OVR: reg_rdata = {ovr_en, 2'd0, ovr_inv, ovr_sel};
            A_STATUS:  reg_rdata = {writes, inv, fail_code, cal_fail, lol, locked};
            default:   reg_rdata = {inv, state, sel};
        endcase
    end
endmodule
