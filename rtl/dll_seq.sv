`timescale 1ps/1ps
// Start-up sequencer and lock detector of the DLL, on clk_div. From reset or a register write
// it centres the control, picks the inversion from `early` and steps the tap count until the
// window reads (1,0), one tap back if `lag` reads 1 there, then runs the fine loop until lag and
// lead stay clear for 32 cycles in a row. A loss of lock goes back to the fine loop with taps,
// inversion and control kept, and only a fine loop that then times out with auto-relock set
// starts again from CENTRE.
module dll_seq (
    input  logic       clk,
    input  logic       rst_n,

    // window samplers, synchronised
    input  logic       early,
    input  logic       late,
    input  logic       lag,
    input  logic       lead,
    input  logic       alive,

    // MODE and TAP_OVR fields
    input  logic       mode_fallback,
    input  logic       mode_relock,
    input  logic       mode_start_inv,
    input  logic       ovr_en,
    input  logic       ovr_inv,
    input  logic [3:0] ovr_sel,
    input  logic       restart,

    // to the analog blocks
    output logic       inv,
    output logic [3:0] sel,
    output logic       centre,
    output logic       pd_en,
    output logic       clr,

    // status
    output logic       locked,
    output logic       cal_fail,
    output logic [1:0] fail_code,
    output logic       lol,
    output logic [2:0] state
);
    localparam logic [2:0] S_CENTRE = 3'd0;
    localparam logic [2:0] S_INVERT = 3'd1;
    localparam logic [2:0] S_SEARCH = 3'd2;
    localparam logic [2:0] S_FINE   = 3'd3;
    localparam logic [2:0] S_LOCKED = 3'd4;
    localparam logic [2:0] S_FAIL   = 3'd5;

    localparam logic [1:0] F_RANGE = 2'd0;
    localparam logic [1:0] F_FAST  = 2'd1;
    localparam logic [1:0] F_LOCK  = 2'd2;
    localparam logic [1:0] F_NOCLK = 2'd3;

    // sequence counts
    localparam logic [5:0] CENTRE_LAST    = 6'd3;    // 4 cycles
    localparam logic [5:0] FIRST_SAMPLE   = 6'd4;    // settle 2, synchroniser 2
    localparam logic [2:0] INV_AGREE      = 3'd4;
    localparam logic [2:0] SEARCH_AGREE   = 3'd3;
    localparam logic [5:0] LAST_SAMPLE    = 6'd35;   // 32 samples at most
    localparam logic [5:0] MAJORITY       = 6'd16;   // more than half of 32
    localparam logic [8:0] FINE_SKIP      = 9'd2;    // synchroniser
    localparam logic [5:0] LOCK_CLEAN     = 6'd32;
    localparam logic [8:0] FINE_LAST      = 9'd511;  // 512 cycles
    localparam logic [2:0] LOSS_CYCLES    = 3'd4;
    localparam logic [3:0] PROBE_LAST     = 4'd15;   // clr every 16 cycles
    localparam logic [3:0] PROBE_READ     = 4'd5;
    localparam logic [3:0] SEL_MIN        = 4'd3;    // 4 taps
    localparam logic [3:0] SEL_MAX        = 4'd15;   // 16 taps

    logic [5:0] cnt,      cnt_d;
    logic [2:0] agree,    agree_d;
    logic       ref_e,    ref_e_d;
    logic       ref_l,    ref_l_d;
    logic       ref_g,    ref_g_d;
    logic [5:0] ones_e,   ones_e_d;
    logic [5:0] ones_l,   ones_l_d;
    logic [5:0] ones_g,   ones_g_d;
    logic       stepped,  stepped_d;
    logic [8:0] timer,    timer_d;
    logic [5:0] clean,    clean_d;
    logic [2:0] bad,      bad_d;
    logic [3:0] probe,    probe_d;
    logic       alive_ok, alive_ok_d;
    logic       relock,   relock_d;
    logic [2:0] state_d;
    logic       inv_d, centre_d, pd_en_d, clr_d, locked_d, cal_fail_d, lol_d;
    logic [3:0] sel_d;
    logic [1:0] fail_code_d;

    // start point from the registers
    logic [3:0] c_sel;
    logic       c_inv;
    logic       c_skip;

    always_comb begin
        if (ovr_en) begin
            c_sel = (ovr_sel < SEL_MIN) ? SEL_MIN : ovr_sel;
            c_inv = ovr_inv;
        end else if (mode_fallback) begin
            c_sel = SEL_MAX;
            c_inv = 1'b0;
        end else begin
            c_sel = SEL_MIN;
            c_inv = mode_start_inv;
        end
        c_skip = ovr_en | mode_fallback;
    end

    // one INVERT or SEARCH sample
    logic       smp_e, smp_l, smp_g;
    logic [2:0] agree_n;
    logic [5:0] ones_e_n, ones_l_n, ones_g_n;
    logic       agreed, out_of_samples, dec_e, dec_l, dec_g;

    always_comb begin
        smp_e    = early;
        smp_l    = (state == S_SEARCH) ? late : 1'b0;
        // lag counts only in a (1,0) sample, so that it cannot lengthen any other decision
        smp_g    = (state == S_SEARCH) ? (early & ~late & lag) : 1'b0;
        agree_n  = (agree != 3'd0 && smp_e == ref_e && smp_l == ref_l && smp_g == ref_g)
                   ? agree + 3'd1 : 3'd1;
        agreed   = (state == S_INVERT) ? (agree_n == INV_AGREE) : (agree_n == SEARCH_AGREE);
        ones_e_n = ones_e + {5'd0, smp_e};
        ones_l_n = ones_l + {5'd0, smp_l};
        ones_g_n = ones_g + {5'd0, smp_g};
        out_of_samples = (cnt == LAST_SAMPLE);

        // the samples agreed, or the majority of all 32
        dec_e = agreed ? smp_e : (ones_e_n > MAJORITY);
        dec_l = agreed ? smp_l : (ones_l_n > MAJORITY);
        dec_g = agreed ? smp_g : (ones_g_n > MAJORITY);
    end

    always_comb begin
        state_d     = state;
        cnt_d       = cnt;
        agree_d     = agree;
        ref_e_d     = ref_e;
        ref_l_d     = ref_l;
        ref_g_d     = ref_g;
        ones_e_d    = ones_e;
        ones_l_d    = ones_l;
        ones_g_d    = ones_g;
        stepped_d   = stepped;
        timer_d     = timer;
        clean_d     = clean;
        bad_d       = bad;
        probe_d     = probe;
        alive_ok_d  = alive_ok;
        relock_d    = relock;
        inv_d       = inv;
        sel_d       = sel;
        centre_d    = centre;
        pd_en_d     = pd_en;
        clr_d       = 1'b0;
        locked_d    = locked;
        cal_fail_d  = cal_fail;
        fail_code_d = fail_code;
        lol_d       = lol;

        if (restart) begin
            state_d     = S_CENTRE;
            cnt_d       = 6'd0;
            relock_d    = 1'b0;
            centre_d    = 1'b1;
            pd_en_d     = 1'b0;
            locked_d    = 1'b0;
            cal_fail_d  = 1'b0;
            fail_code_d = F_RANGE;
            lol_d       = 1'b0;
        end else begin
            case (state)
                S_CENTRE: begin
                    sel_d    = c_sel;
                    inv_d    = c_inv;
                    centre_d = 1'b1;
                    pd_en_d  = 1'b0;
                    cnt_d    = cnt + 6'd1;
                    if (cnt == CENTRE_LAST) begin
                        cnt_d    = 6'd0;
                        agree_d  = 3'd0;
                        ones_e_d = 6'd0;
                        ones_l_d = 6'd0;
                        ones_g_d = 6'd0;
                        clr_d    = 1'b1;
                        if (c_skip) begin
                            state_d    = S_FINE;
                            centre_d   = 1'b0;
                            pd_en_d    = 1'b1;
                            timer_d    = 9'd0;
                            clean_d    = 6'd0;
                            probe_d    = 4'd0;
                            alive_ok_d = 1'b0;
                        end else begin
                            state_d   = S_INVERT;
                            stepped_d = 1'b0;
                        end
                    end
                end

                S_INVERT, S_SEARCH: begin
                    cnt_d = cnt + 6'd1;
                    if (cnt >= FIRST_SAMPLE) begin
                        agree_d  = agree_n;
                        ref_e_d  = smp_e;
                        ref_l_d  = smp_l;
                        ref_g_d  = smp_g;
                        ones_e_d = ones_e_n;
                        ones_l_d = ones_l_n;
                        ones_g_d = ones_g_n;
                        if (agreed || out_of_samples) begin
                            // next decision, unless this one leaves the search
                            cnt_d    = 6'd0;
                            agree_d  = 3'd0;
                            ones_e_d = 6'd0;
                            ones_l_d = 6'd0;
                            ones_g_d = 6'd0;
                            clr_d    = 1'b1;
                            if (!alive) begin
                                state_d     = S_FAIL;
                                fail_code_d = F_NOCLK;
                            end else if (state == S_INVERT) begin
                                inv_d   = inv ^ dec_e;
                                state_d = S_SEARCH;
                            end else if (dec_e && !dec_l) begin
                                // A lag over delta leaves the edge nearer the lock one tap
                                // back, so FINE starts near the span's centre.
                                if (dec_g && sel != SEL_MIN) sel_d = sel - 4'd1;
                                state_d    = S_FINE;
                                centre_d   = 1'b0;
                                pd_en_d    = 1'b1;
                                timer_d    = 9'd0;
                                clean_d    = 6'd0;
                                probe_d    = 4'd0;
                                alive_ok_d = 1'b0;
                            end else if (stepped && dec_e && dec_l) begin
                                state_d     = S_FAIL;
                                fail_code_d = F_FAST;
                            end else if (sel == SEL_MAX) begin
                                state_d     = S_FAIL;
                                fail_code_d = F_RANGE;
                            end else begin
                                sel_d     = sel + 4'd1;
                                stepped_d = 1'b1;
                            end
                        end
                    end
                end

                S_FINE, S_LOCKED: begin
                    // alive probe
                    probe_d = probe + 4'd1;
                    if (probe == PROBE_LAST) clr_d = 1'b1;
                    if (probe == PROBE_READ) alive_ok_d = 1'b1;

                    if (state == S_FINE) begin
                        timer_d = timer + 9'd1;
                        if (timer >= FINE_SKIP) begin
                            if (lag || lead) clean_d = 6'd0;
                            else if (clean != LOCK_CLEAN) clean_d = clean + 6'd1;
                        end
                    end else begin
                        bad_d = (lag || lead) ? bad + 3'd1 : 3'd0;
                    end

                    if (probe == PROBE_READ && !alive) begin
                        state_d     = S_FAIL;
                        fail_code_d = F_NOCLK;
                    end else if (state == S_FINE) begin
                        if (clean_d == LOCK_CLEAN && alive_ok) begin
                            // At a true lock late = 1 only if W > T/2 - delta: too fast.
                            if (late) begin
                                state_d     = S_FAIL;
                                fail_code_d = F_FAST;
                            end else begin
                                state_d  = S_LOCKED;
                                locked_d = 1'b1;
                                bad_d    = 3'd0;
                            end
                        end else if (timer == FINE_LAST) begin
                            if (relock && mode_relock) begin
                                state_d  = S_CENTRE;
                                cnt_d    = 6'd0;
                                relock_d = 1'b0;
                                centre_d = 1'b1;
                                pd_en_d  = 1'b0;
                            end else begin
                                state_d     = S_FAIL;
                                fail_code_d = F_LOCK;
                            end
                        end
                    end else if (bad_d == LOSS_CYCLES) begin
                        // loss of lock: the loop keeps running
                        state_d  = S_FINE;
                        lol_d    = 1'b1;
                        locked_d = 1'b0;
                        relock_d = 1'b1;
                        timer_d  = 9'd0;
                        clean_d  = 6'd0;
                    end
                end

                default: begin
                    state_d = S_FAIL;
                end
            endcase

            // FAIL parks the loop
            if (state_d == S_FAIL) begin
                cal_fail_d = 1'b1;
                centre_d   = 1'b1;
                pd_en_d    = 1'b0;
                locked_d   = 1'b0;
                clr_d      = 1'b0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_CENTRE;
            cnt       <= 6'd0;
            agree     <= 3'd0;
            ref_e     <= 1'b0;
            ref_l     <= 1'b0;
            ref_g     <= 1'b0;
            ones_e    <= 6'd0;
            ones_l    <= 6'd0;
            ones_g    <= 6'd0;
            stepped   <= 1'b0;
            timer     <= 9'd0;
            clean     <= 6'd0;
            bad       <= 3'd0;
            probe     <= 4'd0;
            alive_ok  <= 1'b0;
            relock    <= 1'b0;
            inv       <= 1'b0;
            sel       <= SEL_MIN;
            centre    <= 1'b1;
            pd_en     <= 1'b0;
            clr       <= 1'b0;
            locked    <= 1'b0;
            cal_fail  <= 1'b0;
            fail_code <= F_RANGE;
            lol       <= 1'b0;
        end else begin
            state     <= state_d;
            cnt       <= cnt_d;
            agree     <= agree_d;
            ref_e     <= ref_e_d;
            ref_l     <= ref_l_d;
            ref_g     <= ref_g_d;
            ones_e    <= ones_e_d;
            ones_l    <= ones_l_d;
            ones_g    <= ones_g_d;
            stepped   <= stepped_d;
            timer     <= timer_d;
            clean     <= clean_d;
            bad       <= bad_d;
            probe     <= probe_d;
            alive_ok  <= alive_ok_d;
            relock    <= relock_d;
            inv       <= inv_d;
            sel       <= sel_d;
            centre    <= centre_d;
            pd_en     <= pd_en_d;
            clr       <= clr_d;
            locked    <= locked_d;
            cal_fail  <= cal_fail_d;
            fail_code <= fail_code_d;
            lol       <= lol_d;
        end
    end
endmodule
