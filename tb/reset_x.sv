`timescale 1ps/1ps
// Reset test of the logic in Icarus: every output at its reset value while rst_n is low with
// no clock, and no unknown output after the release.
module reset_x;
    logic       clk_div   = 1'b0;
    logic       clk_run   = 1'b0;
    logic       rst_n     = 1'b1;
    logic       early     = 1'b0;
    logic       late      = 1'b0;
    logic       lag       = 1'b0;
    logic       lead      = 1'b0;
    logic       alive     = 1'b1;
    logic [1:0] reg_addr  = 2'd2;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;
    logic       inv, centre, pd_en, clr, locked, cal_fail;
    logic [3:0] sel;
    logic [7:0] reg_rdata;

    dll_logic dut (
        .clk_div, .rst_n, .early, .late, .lag, .lead, .alive,
        .reg_addr, .reg_wdata, .reg_we,
        .inv, .sel, .centre, .pd_en, .clr, .locked, .cal_fail, .reg_rdata
    );

    // clk_div at 125 MHz while clk_run is set; it stops where it is
    always begin
        #4000;
        if (clk_run) clk_div = ~clk_div;
    end

    // window inputs: held, or a fixed-seed random sequence
    int unsigned seed = 32'd1;
    bit random_inputs = 1'b0;
    always @(posedge clk_div) begin
        #2000;
        if (random_inputs) {early, late, lag, lead, alive} = $random(seed);
    end

    // outputs: the pins, then reg_rdata at each address
    localparam logic [41:0] RESET_VALUE = {8'h03, 8'h00, 8'h00, 8'h02,
                                           1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 4'd3, 1'b0};
    logic [41:0] bad_bits = '0;
    int n_checks = 0;

    function automatic logic [9:0] pins();
        return {cal_fail, locked, clr, pd_en, centre, sel, inv};
    endfunction

    // every output, reg_rdata read at each address in turn; reg_addr restored
    task automatic read_all(output logic [41:0] v);
        logic [1:0] a0;
        a0 = reg_addr;
        v[9:0] = pins();
        for (int a = 0; a < 4; a++) begin
            reg_addr = a[1:0];
            #1 v[10 + 8 * a +: 8] = reg_rdata;
        end
        reg_addr = a0;
        #1;
    endtask

    task automatic expect_reset(input string when);
        logic [41:0] v, wrong;
        read_all(v);
        for (int i = 0; i < 42; i++) wrong[i] = (v[i] !== RESET_VALUE[i]);
        bad_bits = bad_bits | wrong;
        n_checks++;
        if (wrong != '0) $display("reset_x: %s: outputs %h, reset values %h", when, v, RESET_VALUE);
    endtask

    task automatic expect_known(input string when);
        logic [41:0] v, unknown;
        read_all(v);
        for (int i = 0; i < 42; i++) unknown[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
        bad_bits = bad_bits | unknown;
        n_checks++;
        if (unknown != '0) $display("reset_x: %s: unknown outputs %h", when, v);
    endtask

    // a write as the host makes it: strobe for two cycles, address and data for five
    task automatic reg_write(input logic [1:0] a, input logic [7:0] d);
        @(negedge clk_div);
        #1500 reg_addr = a; reg_wdata = d;
        reg_we = 1'b1;
        repeat (2) @(negedge clk_div);
        reg_we = 1'b0;
        repeat (3) @(negedge clk_div);
        reg_addr = 2'd2;
    endtask

    // reset asserted with the clock stopped, held, then released with the clock running
    task automatic reset_stopped(input string name, input int stop_ps);
        clk_run = 1'b0;
        #(stop_ps);
        rst_n = 1'b0;
        #1 expect_reset({name, ", at once"});
        #50000 expect_reset({name, ", 50 ns on"});
        clk_run = 1'b1;
        repeat (4) begin
            @(posedge clk_div);
            #100 expect_reset({name, ", clock running"});
        end
        @(negedge clk_div);
        #1000 rst_n = 1'b1;
        repeat (32) begin
            @(posedge clk_div);
            #100 expect_known({name, ", after release"});
            @(negedge clk_div);
            #100 expect_known({name, ", after release"});
        end
    endtask

    initial begin
        // power-up: no clock at all
        #1000 rst_n = 1'b0;
        #1000 expect_reset("power-up, no clock");
        #50000 expect_reset("power-up, 50 ns on");
        clk_run = 1'b1;
        repeat (4) @(posedge clk_div);
        #1000 rst_n = 1'b1;
        repeat (32) begin
            @(posedge clk_div);
            #100 expect_known("power-up, after release");
        end

        // locked on an override, every register written
        reg_write(2'd0, 8'h05);
        reg_write(2'd1, 8'h9a);
        repeat (60) @(posedge clk_div);
        if (!(locked && inv && sel == 4'd10 && !centre && pd_en))
            $display("reset_x: the override did not lock (locked %b inv %b sel %0d)", locked, inv, sel);
        reset_stopped("locked, clock stopped high", 2000);

        // FAIL (no int_clk): alive held low
        alive = 1'b0;
        repeat (60) @(posedge clk_div);
        if (!cal_fail) $display("reset_x: no FAIL with alive low");
        alive = 1'b1;
        @(negedge clk_div);
        reset_stopped("failed, clock stopped low", 2000);

        // random inputs and writes, stopped mid-sequence
        random_inputs = 1'b1;
        repeat (6) begin
            reg_write(2'($random(seed)), 8'($random(seed)));
            repeat (5 + ($random(seed) & 15)) @(posedge clk_div);
            reset_stopped("random inputs", 500 + ($random(seed) & 8191));
        end

        $display("reset_x: %0d checks, output bits wrong or unknown: %0d (mask %h)",
                 n_checks, $countones(bad_bits), bad_bits);
        $display("unknown_outputs = %0d", $countones(bad_bits));
        $finish;
    end
endmodule
