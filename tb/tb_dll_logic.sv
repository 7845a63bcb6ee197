`timescale 1ps/1ps
// Self-checking bench of the logic, closed around dll_loop_model.
module tb_dll_logic;
    `include "dll_counts.svh"

    logic       ext, clk_div, early, late, lag, lead, alive;
    logic       rst_n     = 1'b0;
    logic [1:0] reg_addr  = 2'd2;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic       inv, centre, pd_en, clr, locked, cal_fail;
    logic [3:0] sel;
    logic [7:0] reg_rdata;

    dll_logic dut (
        .clk_div, .rst_n, .early, .late, .lag, .lead, .alive,
        .reg_addr, .reg_wdata, .reg_we,
        .inv, .sel, .centre, .pd_en, .clr, .locked, .cal_fail, .reg_rdata
    );

    dll_loop_model m (
        .ext, .clk_div, .early, .late, .lag, .lead, .alive,
        .inv, .sel, .centre, .pd_en, .clr
    );

    // fail codes and states as STATUS and TAPS show them
    localparam int F_RANGE = 0, F_FAST = 1, F_LOCK = 2, F_NOCLK = 3;
    localparam int S_CENTRE = 0, S_INVERT = 1, S_SEARCH = 2, S_FINE = 3, S_LOCKED = 4,
                   S_FAIL = 5;
    localparam int FIRST_SAMPLE = SETTLE_CYCLES + SYNC_CYCLES;

    int n_pass = 0, n_fail = 0;
    bit fast_flagged = 1'b0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            n_pass++;
            $display("  ok   %s", what);
        end else begin
            n_fail++;
            $display("  FAIL %s", what);
        end
    endtask

    // bench's own random numbers
    int unsigned rng = 32'h2545f491;
    function automatic int unsigned rnd();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return rng;
    endfunction

    function automatic real rnd_unit();
        return real'(rnd() % 32'd1000000) / 1000000.0;
    endfunction

    // ---- decision checker -------------------------------------------------------------
    // Replays each decision from the synchronised samples the sequencer saw, with the counts
    // of the shared table, and compares its length and outcome with the logic's.
    logic [4:0] hist[$];         // {early, late, lag, lead, alive}, one a cycle since entry
    int   neg_n      = 0;
    bit   d_valid    = 1'b0;
    int   d_state    = S_CENTRE;
    int   d_entry    = 0;
    int   d_sel      = 3;
    bit   d_inv      = 1'b0;
    bit   d_stepped  = 1'b0;
    bit   d_relock   = 1'b0;
    bit   restart_q  = 1'b0;
    int   dec_checked = 0, dec_errors = 0;
    int   min_len[6] = '{9999, 9999, 9999, 9999, 9999, 9999};
    int   max_len[6] = '{0, 0, 0, 0, 0, 0};
    int   majority_decisions = 0;
    int   restarts = 0;
    int   step_backs = 0;

    task automatic dec_error(input string what);
        dec_errors++;
        if (dec_errors <= 20) $display("  decision: %s", what);
    endtask

    task automatic dec_start(input int st, input int prev);
        d_stepped = (st == S_SEARCH && prev == S_SEARCH);
        d_relock  = (st == S_FINE && prev == S_LOCKED);
        d_state   = st;
        d_entry   = neg_n;
        d_sel     = int'(sel);
        d_inv     = inv;
        hist.delete();
    endtask

    // INVERT and SEARCH: length and (early, late, lag) read; lag counts in a (1,0) sample only
    task automatic ref_sample(input bit is_invert, output int len, output bit e, output bit l,
                              output bit g, output bit by_majority);
        int  need, run, ones_e, ones_l, ones_g;
        bit  pe, pl, pg;
        need = is_invert ? INVERT_AGREE : SEARCH_AGREE;
        run = 0; ones_e = 0; ones_l = 0; ones_g = 0; pe = 1'b0; pl = 1'b0; pg = 1'b0;
        len = -1; e = 1'b0; l = 1'b0; g = 1'b0; by_majority = 1'b0;
        for (int j = FIRST_SAMPLE; j < FIRST_SAMPLE + INVERT_MAX_SAMPLES && j < hist.size(); j++) begin
            bit se, sl, sg;
            se = hist[j][4];
            sl = is_invert ? 1'b0 : hist[j][3];
            sg = is_invert ? 1'b0 : (se && !sl && hist[j][2]);
            run = (run > 0 && se == pe && sl == pl && sg == pg) ? run + 1 : 1;
            pe = se; pl = sl; pg = sg;
            ones_e += int'(se);
            ones_l += int'(sl);
            ones_g += int'(sg);
            if (run == need) begin
                len = j + 1; e = se; l = sl; g = sg;
                return;
            end
            if (j == FIRST_SAMPLE + INVERT_MAX_SAMPLES - 1) begin
                len = j + 1;
                e = ones_e > INVERT_MAX_SAMPLES / 2;
                l = ones_l > INVERT_MAX_SAMPLES / 2;
                g = ones_g > INVERT_MAX_SAMPLES / 2;
                by_majority = 1'b1;
            end
        end
    endtask

    // FINE: cycles to the lock decision, or -1 (timeout)
    function automatic int ref_fine_len();
        int run;
        run = 0;
        for (int j = 0; j < FINE_TIMEOUT && j < hist.size(); j++) begin
            if (j >= SYNC_CYCLES) begin
                if (hist[j][2] || hist[j][1]) run = 0;
                else run++;
                if (run == FINE_CLEAN) return j + 1;
            end
        end
        return -1;
    endfunction

    // LOCKED: cycles to a loss of lock, or -1
    function automatic int ref_loss_len();
        int run;
        run = 0;
        for (int j = 0; j < hist.size(); j++) begin
            run = (hist[j][2] || hist[j][1]) ? run + 1 : 0;
            if (run == LOSS_CYCLES) return j + 1;
        end
        return -1;
    endfunction

    task automatic dec_check(input int st);
        int  len, exp_len, exp_state, exp_sel;
        bit  e, l, g, maj, exp_inv, alive_at;
        int  code;
        string nm;
        len  = neg_n - d_entry;
        code = int'(dut.u_seq.fail_code);
        nm   = $sformatf("state %0d entered at %0d, %0d cycles", d_state, d_entry, len);
        exp_sel = d_sel;
        exp_inv = d_inv;
        dec_checked++;

        // a stopped int_clk ends a loop state in FAIL (no int_clk) at a probe
        if ((d_state == S_FINE || d_state == S_LOCKED) && st == S_FAIL && code == F_NOCLK) begin
            if (!m.int_stopped) dec_error({nm, ": FAIL (no int_clk) with int_clk running"});
            return;
        end

        // lengths; for a loss of lock, the run of lag or lead that ended it
        if (d_state == S_LOCKED) begin
            int run;
            run = 0;
            for (int j = len - 1; j >= 0 && (hist[j][2] || hist[j][1]); j--) run++;
            len = run;
        end
        if (len < min_len[d_state]) min_len[d_state] = len;
        if (len > max_len[d_state]) max_len[d_state] = len;
        len = neg_n - d_entry;

        case (d_state)
            S_CENTRE: begin
                if (len != CENTRE_CYCLES) dec_error({nm, $sformatf(": CENTRE wants %0d", CENTRE_CYCLES)});
                if (st != S_INVERT && st != S_FINE) dec_error({nm, ": CENTRE left for neither INVERT nor FINE"});
                return;
            end
            S_INVERT, S_SEARCH: begin
                ref_sample(d_state == S_INVERT, exp_len, e, l, g, maj);
                if (exp_len < 0) begin
                    dec_error({nm, ": decided before its samples"});
                    return;
                end
                if (maj) majority_decisions++;
                alive_at = hist[exp_len - 1][0];
                if (!alive_at) begin
                    exp_state = S_FAIL;
                end else if (d_state == S_INVERT) begin
                    exp_state = S_SEARCH;
                    exp_inv   = d_inv ^ e;
                end else if (e && !l) begin
                    exp_state = S_FINE;
                    if (g && d_sel > 3) begin
                        exp_sel = d_sel - 1;
                        step_backs++;
                    end
                end else if (d_stepped && e && l) begin
                    exp_state = S_FAIL;
                end else if (d_sel == 15) begin
                    exp_state = S_FAIL;
                end else begin
                    exp_state = S_SEARCH;
                    exp_sel   = d_sel + 1;
                end
                if (len != exp_len)
                    dec_error({nm, $sformatf(": wants %0d (read %0d%0d, lag %0d%s)", exp_len, e, l, g,
                                             maj ? " by majority" : "")});
                if (st != exp_state)
                    dec_error({nm, $sformatf(": next state %0d, wants %0d (read %0d%0d, lag %0d, stepped %0d)",
                                             st, exp_state, e, l, g, d_stepped)});
                if (exp_state == S_FAIL) begin
                    int want;
                    want = !alive_at ? F_NOCLK : (d_stepped && e && l) ? F_FAST : F_RANGE;
                    if (code != want) dec_error({nm, $sformatf(": fail code %0d, wants %0d", code, want)});
                end else begin
                    if (int'(sel) != exp_sel) dec_error({nm, $sformatf(": taps %0d, wants %0d", int'(sel) + 1, exp_sel + 1)});
                    if (inv != exp_inv) dec_error({nm, $sformatf(": inv %0d, wants %0d", inv, exp_inv)});
                end
            end
            S_FINE: begin
                exp_len = ref_fine_len();
                if (exp_len > 0) begin
                    exp_state = hist[exp_len - 1][3] ? S_FAIL : S_LOCKED;
                end else begin
                    exp_len   = FINE_TIMEOUT;
                    exp_state = (d_relock && dut.mode_relock) ? S_CENTRE : S_FAIL;
                end
                if (len != exp_len) dec_error({nm, $sformatf(": FINE wants %0d", exp_len)});
                if (st != exp_state) dec_error({nm, $sformatf(": next state %0d, wants %0d", st, exp_state)});
                if (st == S_FAIL && code != ((exp_state == S_FAIL && exp_len != FINE_TIMEOUT) ? F_FAST : F_LOCK))
                    dec_error({nm, $sformatf(": fail code %0d", code)});
                if (int'(sel) != d_sel || inv != d_inv) dec_error({nm, ": taps or inv moved in FINE"});
            end
            S_LOCKED: begin
                exp_len = ref_loss_len();
                if (len != exp_len) dec_error({nm, $sformatf(": loss of lock wants %0d", exp_len)});
                if (st != S_FINE) dec_error({nm, $sformatf(": after a loss of lock state %0d, wants FINE", st)});
                if (int'(sel) != d_sel || inv != d_inv || centre || !pd_en)
                    dec_error({nm, ": a loss of lock moved taps, inv, centre or pd_en"});
            end
            default: dec_error({nm, ": FAIL left without a write or reset"});
        endcase
    endtask

    // the longest a state may wait for its decision; LOCKED and FAIL may wait for ever
    function automatic int longest(input int st);
        case (st)
            S_CENTRE:           return CENTRE_CYCLES;
            S_INVERT, S_SEARCH: return FIRST_SAMPLE + INVERT_MAX_SAMPLES;
            S_FINE:             return FINE_TIMEOUT;
            default:            return -2;
        endcase
    endfunction

    always @(negedge clk_div) begin
        int st;
        neg_n++;
        st = int'(dut.u_seq.state);
        if (!dut.rst_i_n) begin
            d_valid   = 1'b0;
            restart_q = 1'b0;
        end else begin
            if (!d_valid || restart_q) begin
                if (restart_q) restarts++;
                d_valid = 1'b1;
                dec_start(st, S_CENTRE);
            end else if (st != d_state || (st == S_SEARCH && int'(sel) != d_sel)) begin
                int prev;
                prev = d_state;
                dec_check(st);
                dec_start(st, prev);
            end
            if (neg_n - d_entry == longest(d_state) + 1)
                dec_error($sformatf("state %0d entered at %0d: no decision after %0d cycles",
                                    d_state, d_entry, longest(d_state)));
            hist.push_back({dut.early_s, dut.late_s, dut.lag_s, dut.lead_s, dut.alive_s});
            restart_q = dut.restart;
        end
    end

    // ---- monitors ----------------------------------------------------------------------
    int clr_pulses = 0;
    int div_count  = 0;
    int pd_rise_at = -1;
    int lock_at    = -1;
    int lock_ext   = -1;
    int pd_to_lock = -1;
    int clr_at_fine = -1;
    int sel_at_fine = -1;
    bit back_at_fine = 1'b0;     // FINE entered one tap back from the search's last count
    real err_at_fine = 0.0;      // the edge error there with Vctrl centred, no jitter
    int sel_prev    = 3;
    bit clr_at_pd   = 1'b0;
    bit locked_fell = 1'b0;
    bit centre_rose = 1'b0;
    int fail_at     = -1;
    real fine_err   = 0.0;       // the edge error while the loop last ran
    logic pd_q = 1'b0, lk_q = 1'b0, clr_q = 1'b0, ct_q = 1'b1;

    // sampled mid-cycle, on clk_div falling
    always @(negedge clk_div) begin
        div_count++;
        if (pd_en && !pd_q) begin
            pd_rise_at  = div_count;
            clr_at_fine = clr_pulses;
            sel_at_fine = int'(sel);
            back_at_fine = int'(sel) == sel_prev - 1;
            err_at_fine = m.centre_error(int'(sel) + 1, inv);
            clr_at_pd   = clr;
        end
        if (clr && !clr_q) clr_pulses++;
        if (locked && !lk_q) begin
            lock_at    = div_count;
            lock_ext   = m.ext_count;
            pd_to_lock = div_count - pd_rise_at;
        end
        if (!locked && lk_q) locked_fell = 1'b1;
        if (centre && !ct_q) centre_rose = 1'b1;
        if (cal_fail && fail_at < 0) fail_at = div_count;
        if (pd_en) fine_err = m.err_ps;
        sel_prev = int'(sel);
        pd_q  = pd_en;
        lk_q  = locked;
        clr_q = clr;
        ct_q  = centre;
    end

    task automatic mark();
        clr_pulses  = 0;
        div_count   = 0;
        pd_rise_at  = -1;
        lock_at     = -1;
        lock_ext    = -1;
        pd_to_lock  = -1;
        clr_at_fine = -1;
        sel_at_fine = -1;
        back_at_fine = 1'b0;
        clr_at_pd   = 1'b0;
        locked_fell = 1'b0;
        centre_rose = 1'b0;
        fail_at     = -1;
        m.ext_count = 0;
    endtask

    // ---- stimulus ----------------------------------------------------------------------
    task automatic cycles(input int n);
        repeat (n) @(posedge clk_div);
    endtask

    task automatic reg_read(input logic [1:0] a, output logic [7:0] d);
        @(negedge clk_div);
        reg_addr = a;
        #1 d = reg_rdata;
        reg_addr = 2'd2;
    endtask

    // A write as a host makes it: the strobe rises at a random phase and stays high from one
    // to `cycles_max` clk_div cycles; address and data hold while it is high and at least
    // four cycles from its rise. STATUS's write count must then have moved by one.
    int ack_errors = 0;
    task automatic reg_write(input logic [1:0] a, input logic [7:0] d, input real cycles_max = 3.0);
        logic [7:0] s0, s1;
        real width, rest;
        reg_read(2'd2, s0);
        #(8.0 * m.T_ps * rnd_unit());
        reg_addr = a; reg_wdata = d;
        #1 reg_we = 1'b1;
        width = 8.0 * m.T_ps * (1.05 + (cycles_max - 1.05) * rnd_unit());
        rest  = 8.0 * m.T_ps * 4.2 - width;
        #(width) reg_we = 1'b0;
        if (rest > 0.0) #(rest);
        reg_addr = 2'd2;
        reg_read(2'd2, s1);
        if (s1[7:6] != s0[7:6] + 2'd1) begin
            ack_errors++;
            $display("  write 0x%02h to %0d: write count %0d -> %0d", d, a, s0[7:6], s1[7:6]);
        end
    endtask

    task automatic corner(input string c);
        case (c)
            "ff":    begin m.tdc_ps = 190.0; m.d0_ps = 400.0; end
            "ss":    begin m.tdc_ps = 520.0; m.d0_ps = 900.0; end
            default: begin m.tdc_ps = 300.0; m.d0_ps = 600.0; end
        endcase
    endtask

    task automatic set_freq(input real mhz);
        m.T_ps = 1.0e6 / mhz;
    endtask

    // reset with the model's defaults, then release at a random phase
    task automatic reset_case(input real mhz, input string c);
        rst_n = 1'b0;
        reg_we = 1'b0; reg_addr = 2'd2; reg_wdata = 8'd0;
        corner(c);
        set_freq(mhz);
        m.wk = 1.35; m.kcp = 4.0e-5; m.int_stopped = 1'b0; m.vd = 0.0;
        m.spe_ps = 0.0; m.pj_ps = 0.0; m.jit_ps = 3.0;
        m.force_lag = 1'b0; m.force_lead = 1'b0;
        cycles(3);
        #(8.0 * m.T_ps * rnd_unit());
        rst_n = 1'b1;
        mark();
    endtask

    task automatic run_until_done(input int limit);
        int n;
        n = 0;
        while (!locked && !cal_fail && n < limit) begin
            @(posedge clk_div);
            n++;
        end
        @(negedge clk_div);
    endtask

    task automatic run_until_fail(input int limit);
        int n;
        n = 0;
        while (!cal_fail && n < limit) begin
            @(posedge clk_div);
            n++;
        end
        @(negedge clk_div);
    endtask

    logic [7:0] st, tp, rd;

    // lock held over n cycles with the true edge error inside delta
    task automatic check_held(input string name, input int n = 64);
        real emax;
        bit  held;
        int  c0;
        emax = 0.0;
        held = 1'b1;
        c0   = clr_pulses;
        repeat (n) begin
            @(posedge clk_div);
            if (!locked) held = 1'b0;
            if (m.err_ps > emax) emax = m.err_ps;
            if (-m.err_ps > emax) emax = -m.err_ps;
        end
        @(negedge clk_div);
        check(held, $sformatf("%s: locked held over %0d cycles", name, n));
        check(clr_pulses - c0 == n / PROBE_PERIOD,
              $sformatf("%s: alive probed (clr) every %0d cycles while locked (%0d in %0d)",
                        name, PROBE_PERIOD, clr_pulses - c0, n));
        check(emax < m.delta_ps,
              $sformatf("%s: edge error %.0f ps (largest over %0d cycles) < delta", name, emax, n));
    endtask

    task automatic expect_lock_wide(input string name, input int limit);
        run_until_done(limit);
        $display("  %s: taps %0d inv %0d span %.0f %% m %0d, lock after %0d ref cycles, %0d cycles of FINE; FINE from %.0f ps, stepped back %0d",
                 name, int'(sel) + 1, inv, m.span_pct(), m.latency, lock_ext, pd_to_lock, err_at_fine,
                 back_at_fine);
        check(locked && !cal_fail, $sformatf("%s: locked, no cal_fail", name));
        check(lock_ext > 0 && lock_ext <= 1500,
              $sformatf("%s: lock within 1500 reference cycles (%0d)", name, lock_ext));
        check(clr_at_pd, $sformatf("%s: clr pulses as FINE begins", name));
        check(clr_at_fine == 2 + sel_at_fine + int'(back_at_fine) - 3,
              $sformatf("%s: one clr pulse before each decision (%0d pulses, %0d decisions)",
                        name, clr_at_fine, 2 + sel_at_fine + int'(back_at_fine) - 3));
        // FINE starts with the edge in [delta - td_c, delta], jitter aside: the search's
        // (1,0) left it in [0, td_c), one tap back when lag read it past delta.
        check(err_at_fine >= m.delta_ps - m.tdc_ps - 2.0 * m.jit_ps && err_at_fine <= m.delta_ps + 2.0 * m.jit_ps,
              $sformatf("%s: FINE starts %.0f ps from lock, inside [%.0f, %.0f] ps", name, err_at_fine,
                        m.delta_ps - m.tdc_ps, m.delta_ps));
        reg_read(2'd2, st);
        check(st[0] == 1'b1 && st[2] == 1'b0 && st[5] == inv,
              $sformatf("%s: STATUS 0x%02h shows locked, inv", name, st));
        check_held(name);
    endtask

    task automatic expect_fail(input string name, input int code, input int limit);
        run_until_fail(limit);
        reg_read(2'd2, st);
        $display("  %s: cal_fail %0d STATUS 0x%02h taps %0d inv %0d after %0d cycles",
                 name, cal_fail, st, int'(sel) + 1, inv, div_count);
        check(cal_fail && !locked && lock_at < 0,
              $sformatf("%s: flagged failure, never locked", name));
        check(st[2] == 1'b1 && int'(st[4:3]) == code,
              $sformatf("%s: fail code %0d (want %0d)", name, st[4:3], code));
        check(pd_en == 1'b0 && centre == 1'b1, $sformatf("%s: parked with pd_en 0, centre 1", name));
    endtask

    // decisions checked so far in the case
    int dec_mark_errors = 0, dec_mark_checked = 0;
    task automatic dec_mark();
        dec_mark_errors  = dec_errors;
        dec_mark_checked = dec_checked;
    endtask
    task automatic dec_report(input string name);
        check(dec_errors == dec_mark_errors && dec_checked > dec_mark_checked,
              $sformatf("%s: %0d decisions match the counts and samples (%0d mismatched)",
                        name, dec_checked - dec_mark_checked, dec_errors - dec_mark_errors));
        dec_mark();
    endtask

    // distance of an edge time from a region boundary, around the cycle
    function automatic real circ_dist(input real a, input real b);
        real d;
        d = m.wrap(a - b, m.T_ps);
        return (d > m.T_ps / 2.0) ? m.T_ps - d : d;
    endfunction

    // The search on the model's regions at the span centre, without jitter: the tap count
    // where it ends (for FINE, after any step back) and its fail code (-1 for FINE). clear = 0
    // when a tap count it visits reads within `margin` of a region's or lag's boundary.
    task automatic predict_search(input bit start_inv, input real margin, output int taps,
                                  output bit inv_out, output int outcome, output bit clear,
                                  output bit back);
        real te, w;
        logic [2:0] r;
        bit stepped;
        clear = 1'b1;
        back = 1'b0;
        w = m.wk * m.tdc_ps;
        te = m.wrap(m.d0_ps + 4.0 * m.tdc_ps + (start_inv ? m.T_ps / 2.0 : 0.0), m.T_ps);
        inv_out = start_inv ^ (te < m.T_ps / 2.0);
        stepped = 1'b0;
        outcome = -1;
        for (taps = 4; taps <= 16; taps++) begin
            te = m.wrap(m.d0_ps + real'(taps) * m.tdc_ps + (inv_out ? m.T_ps / 2.0 : 0.0), m.T_ps);
            if (circ_dist(te, 0.0) < margin || circ_dist(te, m.T_ps / 2.0) < margin ||
                circ_dist(te, w) < margin || circ_dist(te, w + m.T_ps / 2.0) < margin ||
                circ_dist(te, m.delta_ps) < margin)
                clear = 1'b0;
            r = m.region(taps, inv_out);
            if (r[2:1] == 2'b10) begin
                back = r[0] && taps > 4;
                if (back) taps--;
                return;
            end
            if (r[2:1] == 2'b11 && stepped) begin outcome = F_FAST; return; end
            if (taps == 16) begin outcome = F_RANGE; return; end
            stepped = 1'b1;
        end
    endtask

    string cs[3] = '{"ff", "tt", "ss"};
    real   fs[3] = '{250.0, 400.0, 500.0};
    real   fmarg[3] = '{714.0, 800.0, 900.0};

    initial begin
        $display("tb_dll_logic: the logic around a behavioural loop with line latency");

        // ---- reset values, read-back, write acknowledge ----
        reset_case(400.0, "tt");
        dec_mark();
        reg_read(2'd0, rd);
        check(rd == 8'h02, $sformatf("MODE resets to 0x02 (reads 0x%02h)", rd));
        reg_read(2'd1, rd);
        check(rd == 8'h00, $sformatf("TAP_OVR resets to 0x00 (reads 0x%02h)", rd));
        reg_read(2'd2, rd);
        check(rd == 8'h00, $sformatf("STATUS resets to 0x00 (reads 0x%02h)", rd));
        reg_read(2'd3, rd);
        check(rd == 8'h03, $sformatf("TAPS resets to 0x03, CENTRE with 4 taps (reads 0x%02h)", rd));
        reg_write(2'd1, 8'h1a);
        reg_read(2'd1, rd);
        check(rd == 8'h1a, $sformatf("TAP_OVR reads back 0x1a (0x%02h)", rd));
        reg_write(2'd0, 8'hff);
        reg_read(2'd0, rd);
        check(rd == 8'h07, $sformatf("MODE reads back its three bits, 0x07 (0x%02h)", rd));
        reg_write(2'd2, 8'hff);
        reg_read(2'd2, rd);
        check(rd[2:0] == 3'b000 && rd[7:6] == 2'd3,
              $sformatf("STATUS ignores writes, counts them (0x%02h)", rd));
        check(ack_errors == 0, $sformatf("each write acknowledged once in STATUS (%0d errors)", ack_errors));

        // ---- wide-mode lock, three corners x three frequencies ----
        foreach (cs[i]) begin
            foreach (fs[j]) begin
                string nm;
                nm = $sformatf("wide %s %0.0f MHz", cs[i], fs[j]);
                $display("case %s", nm);
                reset_case(fs[j], cs[i]);
                expect_lock_wide(nm, 3000);
                dec_report(nm);
            end
        end

        // ---- wide lock with MODE's start inversion ----
        $display("case wide tt 400 MHz, start inversion");
        reset_case(400.0, "tt");
        reg_write(2'd0, 8'h06);
        mark();
        expect_lock_wide("start inversion", 3000);
        dec_report("start inversion");

        // ---- the search's step back at its first (1,0), by lag ----
        // A path delay whose first (1,0) reads lag = 1 must end one tap back; one that reads
        // lag = 0 must not step back.
        for (int k = 0; k < 2; k++) begin
            int taps, outcome, found;
            bit inv_p, clear, back;
            string nm;
            nm = k == 0 ? "step back, lag = 1" : "no step back, lag = 0";
            reset_case(400.0, "tt");
            found = 0;
            for (int d = 300; d < 2800 && found == 0; d += 10) begin
                m.d0_ps = real'(d);
                predict_search(1'b0, 30.0, taps, inv_p, outcome, clear, back);
                if (clear && outcome < 0 && back == (k == 0)) found = d;
            end
            $display("case %s: tt 400 MHz, d0 %0d ps, FINE expected at %0d taps inv %0d", nm, found, taps, inv_p);
            check(found > 0, {nm, ": a path delay found that reads it"});
            reset_case(400.0, "tt");
            m.d0_ps = real'(found);
            mark();
            expect_lock_wide(nm, 3000);
            check(int'(sel) + 1 == taps && inv == inv_p && back_at_fine == (k == 0),
                  $sformatf("%s: FINE at %0d taps inv %0d, stepped back %0d (want %0d taps inv %0d, %0d)",
                            nm, int'(sel) + 1, inv, back_at_fine, taps, inv_p, k == 0));
            dec_report(nm);
        end

        // A first count that reads (1,0) with lag = 1 stays at 4 taps: the path delay moves
        // once INVERT has decided, so that 4 taps reads 250 ps late.
        begin
            $display("case no step back below 4 taps: tt 400 MHz, the path moved in SEARCH");
            reset_case(400.0, "tt");
            while (int'(dut.u_seq.state) != S_SEARCH && !cal_fail) @(negedge clk_div);
            m.d0_ps = m.d0_ps + m.wrap(250.0 - m.centre_error(4, inv), m.T_ps);
            $display("  the edge at 4 taps now %.0f ps late", m.centre_error(4, inv));
            run_until_done(3000);
            check(locked && !cal_fail && sel == 4'd3 && pd_rise_at > 0 && sel_at_fine == 3,
                  $sformatf("no step back below 4 taps: locked on 4 taps (FINE at %0d, now %0d)",
                            sel_at_fine + 1, int'(sel) + 1));
            check_held("4 taps, lag at FINE");
            dec_report("no step back below 4 taps");
        end

        // ---- fallback lock at 250 MHz ----
        foreach (cs[i]) begin
            string nm;
            nm = $sformatf("fallback %s 250 MHz", cs[i]);
            $display("case %s", nm);
            reset_case(250.0, cs[i]);
            reg_write(2'd0, 8'h03);
            mark();
            run_until_done(3000);
            $display("  %s: taps %0d inv %0d span %.0f %% lock after %0d ref cycles",
                     nm, int'(sel) + 1, inv, m.span_pct(), lock_ext);
            check(locked && !cal_fail, $sformatf("%s: locked, no cal_fail", nm));
            check(sel == 4'd15 && inv == 1'b0, $sformatf("%s: 16 taps, no inversion", nm));
            check(clr_at_fine == 0, $sformatf("%s: no search (clr pulses before FINE: %0d)",
                                              nm, clr_at_fine));
            check_held(nm);
            dec_report(nm);
        end

        // ---- too-slow clock: 100 MHz at ff, 16 taps cannot reach T/2 ----
        $display("case too slow: ff 100 MHz");
        reset_case(100.0, "ff");
        expect_fail("too slow", F_RANGE, 3000);
        check(sel == 4'd15, "too slow: searched to 16 taps");
        dec_report("too slow");

        // ---- clock too fast for any tap count: 1 GHz at ss, W = 702 ps >= T/2 = 500 ps ----
        $display("case too fast: ss 1000 MHz, W %.0f ps, T/2 %.0f ps", 1.35 * 520.0, 500.0);
        reset_case(1000.0, "ss");
        expect_fail("too fast", F_FAST, 3000);
        fast_flagged = cal_fail && (int'(st[4:3]) == F_FAST) && !locked && lock_at < 0;
        dec_report("too fast");

        // the same clock at eight path delays: every start ends flagged, never locked
        for (int k = 0; k < 8; k++) begin
            string nm;
            nm = $sformatf("too fast, d0 %0d ps", 600 + 50 * k);
            reset_case(1000.0, "ss");
            m.d0_ps = 600.0 + 50.0 * real'(k);
            mark();
            expect_fail(nm, F_FAST, 3000);
            fast_flagged = fast_flagged && cal_fail && int'(st[4:3]) == F_FAST;
            dec_report(nm);
        end

        // (1,1) after a tap step: the search itself must flag it, before FINE
        begin
            int taps, outcome, found;
            bit inv_p, clear, back;
            found = 0;
            reset_case(1000.0, "ss");
            for (int d = 300; d < 1300 && found == 0; d += 10) begin
                m.d0_ps = real'(d);
                predict_search(1'b0, 30.0, taps, inv_p, outcome, clear, back);
                if (clear && outcome == F_FAST) found = d;
            end
            $display("case too fast, (1,1) after a step: ss 1000 MHz, d0 %0d ps, expected at %0d taps",
                     found, taps);
            check(found > 0, "(1,1) after a step: a path delay found that reads it");
            m.d0_ps = real'(found);
            reset_case(1000.0, "ss");
            m.d0_ps = real'(found);
            mark();
            expect_fail("(1,1) after a step", F_FAST, 3000);
            check(pd_rise_at < 0, "(1,1) after a step: flagged in SEARCH, FINE never entered");
            check(int'(sel) + 1 == taps,
                  $sformatf("(1,1) after a step: flagged at %0d taps (want %0d)", int'(sel) + 1, taps));
            fast_flagged = fast_flagged && cal_fail && pd_rise_at < 0;
            dec_report("(1,1) after a step");
        end

        // Between 700 and 900 MHz at ss W >= T/2 holds at the span centre only; a flagged
        // failure or a true lock are both right there, never a false lock or a hang.
        foreach (fmarg[k]) begin
            string nm;
            nm = $sformatf("ss %0.0f MHz (W at centre %.0f ps, T/2 %.0f ps)",
                           fmarg[k], 1.35 * 520.0, 0.5e6 / fmarg[k]);
            $display("case %s", nm);
            reset_case(fmarg[k], "ss");
            run_until_done(3000);
            reg_read(2'd2, st);
            $display("  %s: STATUS 0x%02h taps %0d inv %0d span %.0f %% W %.0f ps edge error %.0f ps",
                     nm, st, int'(sel) + 1, inv, m.span_pct(), m.wk * m.td_cell(), m.err_ps);
            if (locked) check_held({nm, ", locked"});
            else check(cal_fail && int'(st[4:3]) == F_FAST, {nm, ": flagged too fast"});
            dec_report(nm);
        end

        // ---- dead pump ----
        // FINE must start with the edge outside delta, or a dead pump reads as a true lock
        // (inside delta). After the step back that is the lead side, [delta - td_c, -delta),
        // which ss's long cell leaves 240 ps wide: the case aims at its middle.
        begin
            int taps, outcome, found;
            bit inv_p, clear, back;
            reset_case(400.0, "ss");
            found = 0;
            for (int d = 300; d < 2800 && found == 0; d += 10) begin
                m.d0_ps = real'(d);
                predict_search(1'b0, 30.0, taps, inv_p, outcome, clear, back);
                if (clear && outcome < 0 && back && m.centre_error(taps, inv_p) < -m.delta_ps - 60.0 &&
                    m.centre_error(taps, inv_p) > m.delta_ps - m.tdc_ps + 60.0)
                    found = d;
            end
            $display("case dead pump: ss 400 MHz, d0 %0d ps, FINE expected at %0d taps, %.0f ps from lock",
                     found, taps, m.centre_error(taps, inv_p));
            check(found > 0, "dead pump: a path delay found whose FINE starts outside delta");
            reset_case(400.0, "ss");
            m.d0_ps = real'(found);
            mark();
        end
        m.kcp = 0.0;
        expect_fail("dead pump", F_LOCK, 3000);
        check(pd_rise_at > 0 && fail_at - pd_rise_at == FINE_TIMEOUT,
              $sformatf("dead pump: failed after %0d cycles of FINE (%0d)", FINE_TIMEOUT,
                        fail_at - pd_rise_at));
        dec_report("dead pump");

        // ---- a pump that settles outside delta: lead (int early) or lag ----
        foreach (fs[k]) begin
            real off;
            string nm;
            if (k == 2) break;
            off = (k == 0) ? -200.0 : 200.0;
            nm = $sformatf("pump offset %.0f ps", off);
            $display("case %s: tt 400 MHz", nm);
            reset_case(400.0, "tt");
            m.spe_ps = off;
            expect_fail(nm, F_LOCK, 3000);
            check(off < 0.0 ? fine_err < -m.delta_ps : fine_err > m.delta_ps,
                  $sformatf("%s: the edge settled outside delta (%.0f ps)", nm, fine_err));
            dec_report(nm);
        end

        // ---- 80 ps of offset and 12 ps of periodic jitter hold lock ----
        foreach (fs[k]) begin
            real off;
            string nm;
            if (k == 2) break;
            off = (k == 0) ? -80.0 : 80.0;
            nm = $sformatf("offset %.0f ps, 12 ps periodic jitter", off);
            $display("case %s: tt 400 MHz", nm);
            reset_case(400.0, "tt");
            m.spe_ps = off;
            m.pj_ps = 12.0;
            m.pj_cycles = 37;
            m.jit_ps = 0.0;
            run_until_done(3000);
            check(locked, $sformatf("%s: locked", nm));
            check_held(nm, 1024);
            reg_read(2'd2, st);
            check(st[1] == 1'b0, $sformatf("%s: no loss of lock flagged (STATUS 0x%02h)", nm, st));
            dec_report(nm);
        end

        // ---- int_clk stopped from reset ----
        $display("case int_clk stopped: tt 400 MHz");
        reset_case(400.0, "tt");
        m.int_stopped = 1'b1;
        expect_fail("int_clk stopped", F_NOCLK, 3000);
        dec_report("int_clk stopped");

        // ---- int_clk stops while locked, and while relocking ----
        for (int k = 0; k < 2; k++) begin
            string nm;
            nm = k == 0 ? "int_clk stops while locked" : "int_clk stops in FINE after a loss";
            $display("case %s: tt 400 MHz", nm);
            reset_case(400.0, "tt");
            run_until_done(3000);
            check(locked, {nm, ": locked first"});
            cycles(20);
            if (k == 1) begin
                @(negedge clk_div) m.force_lag = 1'b1;
                cycles(LOSS_CYCLES + SYNC_CYCLES);
                @(negedge clk_div) m.force_lag = 1'b0;
                check(!locked && pd_en && int'(dut.u_seq.state) == S_FINE, {nm, ": back in FINE"});
            end
            m.int_stopped = 1'b1;
            mark();
            run_until_fail(100);
            reg_read(2'd2, st);
            check(cal_fail && !locked && int'(st[4:3]) == F_NOCLK,
                  $sformatf("%s: FAIL (no int_clk) within %0d cycles, STATUS 0x%02h", nm, div_count, st));
            check(div_count <= PROBE_PERIOD + 8, $sformatf("%s: seen within %0d cycles", nm, PROBE_PERIOD + 8));
            dec_report(nm);
        end

        // ---- loss-of-lock count, lag: 3 cycles keep lock, 4 lose it and go back to FINE ----
        $display("case loss-of-lock count: tt 400 MHz, lag forced high");
        reset_case(400.0, "tt");
        reg_write(2'd0, 8'h00);
        run_until_done(3000);
        cycles(20);
        mark();
        begin
            int sel0;
            bit inv0;
            sel0 = int'(sel);
            inv0 = inv;
            @(negedge clk_div) m.force_lag = 1'b1;
            cycles(LOSS_CYCLES - 1);
            @(negedge clk_div) m.force_lag = 1'b0;
            cycles(8);
            @(negedge clk_div);
            reg_read(2'd2, st);
            check(locked && !locked_fell && st[1] == 1'b0,
                  $sformatf("lag for %0d cycles: still locked, no loss flagged (STATUS 0x%02h)", LOSS_CYCLES - 1, st));

            // bursts one short of a loss, a clean cycle between: the count starts again
            repeat (4) begin
                @(negedge clk_div) m.force_lag = 1'b1;
                cycles(LOSS_CYCLES - 1);
                @(negedge clk_div) m.force_lag = 1'b0;
                cycles(1);
            end
            cycles(8);
            reg_read(2'd2, st);
            check(locked && !locked_fell && st[1] == 1'b0,
                  $sformatf("lag in bursts of %0d cycles with one clean between: still locked (STATUS 0x%02h)",
                            LOSS_CYCLES - 1, st));

            @(negedge clk_div) m.force_lag = 1'b1;
            cycles(LOSS_CYCLES);
            @(negedge clk_div) m.force_lag = 1'b0;
            cycles(SYNC_CYCLES + 2);
            reg_read(2'd2, st);
            reg_read(2'd3, tp);
            check(!locked && st[1] == 1'b1 && int'(tp[6:4]) == S_FINE,
                  $sformatf("lag for %0d cycles: loss of lock, sticky flag, FINE (STATUS 0x%02h TAPS 0x%02h)",
                            LOSS_CYCLES, st, tp));
            check(int'(sel) == sel0 && inv == inv0 && !centre && pd_en && !centre_rose,
                  "loss of lock: taps, inv and Vctrl kept, the loop still running");
            run_until_done(3000);
            reg_read(2'd2, st);
            check(locked && !centre_rose && int'(sel) == sel0 && st[1:0] == 2'b11,
                  $sformatf("loss of lock: relocked in FINE, no recentring, flag kept (STATUS 0x%02h)", st));
        end
        dec_report("loss-of-lock count, lag");

        // ---- loss of lock on lead ----
        $display("case loss of lock on lead: tt 400 MHz");
        reset_case(400.0, "tt");
        run_until_done(3000);
        cycles(20);
        mark();
        @(negedge clk_div) m.force_lead = 1'b1;
        cycles(LOSS_CYCLES - 1);
        @(negedge clk_div) m.force_lead = 1'b0;
        cycles(8);
        check(locked && !locked_fell, $sformatf("lead for %0d cycles: still locked", LOSS_CYCLES - 1));
        @(negedge clk_div) m.force_lead = 1'b1;
        cycles(LOSS_CYCLES);
        @(negedge clk_div) m.force_lead = 1'b0;
        cycles(SYNC_CYCLES + 2);
        check(!locked && locked_fell && pd_en && !centre_rose,
              $sformatf("lead for %0d cycles: loss of lock, back to FINE", LOSS_CYCLES));
        run_until_done(3000);
        check(locked, "loss on lead: relocked");
        dec_report("loss of lock on lead");

        // ---- lag that never stays clear for 32 cycles in a row: no lock ----
        $display("case lag every 20 cycles in FINE: tt 400 MHz");
        reset_case(400.0, "tt");
        fork
            begin
                while (!pd_en && !cal_fail) @(negedge clk_div);
                while (!cal_fail && !locked && div_count < 3000) begin
                    cycles(19);
                    @(negedge clk_div) m.force_lag = 1'b1;
                    @(negedge clk_div) m.force_lag = 1'b0;
                end
            end
            expect_fail("lag every 20 cycles", F_LOCK, 3000);
        join
        check(fail_at - pd_rise_at == FINE_TIMEOUT,
              $sformatf("lag every 20 cycles: FAIL (lock) after %0d cycles of FINE (%0d)", FINE_TIMEOUT,
                        fail_at - pd_rise_at));
        dec_report("lag every 20 cycles");

        // ---- a phase step while locked: relock in FINE, taps and inv kept ----
        // A slow loop (beta about 0.03) so that the excursion outlasts the loss count.
        $display("case phase step +500 ps while locked: tt 400 MHz, slow loop");
        reset_case(400.0, "tt");
        m.kcp = 1.0e-5;
        run_until_done(3000);
        cycles(20);
        mark();
        begin
            int sel0;
            bit inv0;
            sel0 = int'(sel);
            inv0 = inv;
            m.d0_ps = m.d0_ps + 500.0;
            while (locked && div_count < 50) @(negedge clk_div);
            check(!locked, $sformatf("phase step: loss of lock after %0d cycles", div_count));
            run_until_done(3000);
            reg_read(2'd2, st);
            check(locked && !centre_rose && int'(sel) == sel0 && inv == inv0 && st[1],
                  $sformatf("phase step: relocked in FINE at %0d taps inv %0d, no recentring (STATUS 0x%02h)",
                            int'(sel) + 1, inv, st));
            check_held("phase step");
        end
        dec_report("phase step");

        // ---- a loss the fine loop cannot recover: recalibration or FAIL (lock) ----
        for (int k = 0; k < 2; k++) begin
            string nm;
            nm = k == 0 ? "no recovery, auto-relock" : "no recovery, no auto-relock";
            $display("case %s: tt 400 MHz, pump dead after a +300 ps step", nm);
            reset_case(400.0, "tt");
            if (k == 1) reg_write(2'd0, 8'h00);
            run_until_done(3000);
            cycles(20);
            mark();
            m.kcp = 0.0;
            m.d0_ps = m.d0_ps + 300.0;
            while (locked && div_count < 50) @(negedge clk_div);
            pd_rise_at = div_count;
            while (!centre && div_count < 1000) @(negedge clk_div);
            check(div_count - pd_rise_at >= FINE_TIMEOUT && div_count - pd_rise_at <= FINE_TIMEOUT + 1,
                  $sformatf("%s: FINE gave up after %0d cycles", nm, div_count - pd_rise_at));
            reg_read(2'd2, st);
            if (k == 0) begin
                check(!cal_fail && int'(dut.u_seq.state) == S_CENTRE && st[1],
                      $sformatf("%s: recalibration from CENTRE, flag kept (STATUS 0x%02h)", nm, st));
                m.kcp = 4.0e-5;
                mark();
                expect_lock_wide({nm, ", recalibrated"}, 3000);
            end else begin
                check(cal_fail && int'(st[4:3]) == F_LOCK,
                      $sformatf("%s: FAIL (lock) (STATUS 0x%02h)", nm, st));
            end
            dec_report(nm);
        end

        // ---- frequency step 400 -> 250 MHz with auto-relock ----
        $display("case frequency step, auto-relock: tt 400 -> 250 MHz");
        reset_case(400.0, "tt");
        run_until_done(3000);
        check(locked, "frequency step: locked at 400 MHz first");
        cycles(64);
        set_freq(250.0);
        mark();
        while (locked && div_count < 200) @(posedge clk_div);
        @(negedge clk_div);
        check(!locked && locked_fell, $sformatf("frequency step: locked fell %0d cycles after the step", div_count));
        run_until_done(3000);
        reg_read(2'd2, st);
        check(locked && !cal_fail && st[1:0] == 2'b11,
              $sformatf("frequency step: relocked at 250 MHz, taps %0d inv %0d, %0d cycles, flag kept (STATUS 0x%02h)",
                        int'(sel) + 1, inv, div_count, st));
        check_held("relock 250 MHz");
        dec_report("frequency step");

        // ---- MODE write during SEARCH ----
        $display("case MODE write during SEARCH: ss 250 MHz");
        reset_case(250.0, "ss");
        while (!(int'(dut.u_seq.state) == S_SEARCH && sel >= 4'd4) && !cal_fail && !locked)
            @(posedge clk_div);
        reg_write(2'd0, 8'h02);
        reg_read(2'd3, tp);
        check(int'(tp[6:4]) == S_CENTRE && !pd_en && centre && sel == 4'd3,
              $sformatf("MODE write in SEARCH: back to CENTRE, taps 4, pd_en 0 (TAPS 0x%02h)", tp));
        mark();
        expect_lock_wide("after MODE write in SEARCH", 3000);
        dec_report("MODE write in SEARCH");

        // ---- MODE write while locked: wide -> fallback at 250 MHz ----
        $display("case MODE write while locked: tt 250 MHz, wide -> fallback");
        reset_case(250.0, "tt");
        run_until_done(3000);
        check(locked, "MODE write while locked: locked in wide mode first");
        reg_write(2'd0, 8'h03);
        check(!pd_en && centre && !locked && sel == 4'd15 && !inv,
              "MODE write while locked: CENTRE, pd_en 0, 16 taps, inv 0");
        mark();
        run_until_done(3000);
        check(locked && sel == 4'd15 && !inv, "MODE write while locked: locked in fallback");
        check_held("fallback after MODE write");
        dec_report("MODE write while locked");

        // ---- TAP_OVR write while locked ----
        $display("case TAP_OVR write while locked: tt 400 MHz");
        reset_case(400.0, "tt");
        run_until_done(3000);
        check(locked, "TAP_OVR write: locked first");
        reg_write(2'd1, 8'h99);
        check(!pd_en && centre && !locked && sel == 4'd9 && inv,
              "TAP_OVR write: CENTRE, pd_en 0, taps 10, inv 1");
        mark();
        run_until_done(3000);
        check(locked && sel == 4'd9 && inv && clr_at_fine == 0,
              $sformatf("TAP_OVR write: locked on the override, no search (taps %0d inv %0d)",
                        int'(sel) + 1, inv));
        check_held("override 10 taps");
        reg_write(2'd1, 8'h00);
        check(!pd_en && centre && sel == 4'd3, "TAP_OVR off: CENTRE with pd_en 0, taps 4");
        mark();
        expect_lock_wide("after TAP_OVR off", 3000);
        dec_report("TAP_OVR writes");

        // ---- writes at random phases and widths while running ----
        $display("case 24 MODE writes at random phases: tt 400 MHz");
        reset_case(400.0, "tt");
        begin
            int r0, errors0;
            run_until_done(3000);
            errors0 = ack_errors;
            r0 = restarts;
            for (int k = 0; k < 24; k++) begin
                reg_write(2'd0, (k % 2 == 0) ? 8'h06 : 8'h02, 8.0);
                cycles(rnd() % 40);
            end
            cycles(2);
            check(ack_errors == errors0, $sformatf("random writes: each acknowledged once (%0d errors)",
                                                   ack_errors - errors0));
            check(restarts - r0 == 24, $sformatf("random writes: 24 restarts (%0d)", restarts - r0));
            reg_read(2'd0, rd);
            check(rd == 8'h02, $sformatf("random writes: MODE holds the last value (0x%02h)", rd));
            mark();
            run_until_done(3000);
            check(locked, "random writes: locks after the last");
        end
        dec_report("random writes");

        // ---- a write in the first cycles after reset ----
        for (int k = 0; k < 3; k++) begin
            string nm;
            nm = $sformatf("write %0d cycles after reset", k);
            $display("case %s", nm);
            rst_n = 1'b0;
            reg_we = 1'b0;
            cycles(3);
            #(8.0 * m.T_ps * rnd_unit());
            rst_n = 1'b1;
            mark();
            #(8.0 * m.T_ps * (real'(k) + 0.9 * rnd_unit()));
            reg_addr = 2'd0; reg_wdata = 8'h06;
            #1 reg_we = 1'b1;
            #(8.0 * m.T_ps * 1.05) reg_we = 1'b0;
            #(8.0 * m.T_ps * 3.2);
            reg_read(2'd0, rd);
            reg_read(2'd2, st);
            check(rd == 8'h06 && st[7:6] == 2'd1,
                  $sformatf("%s: taken once (MODE 0x%02h, STATUS 0x%02h)", nm, rd, st));
            mark();
            run_until_done(3000);
            check(locked, $sformatf("%s: locks", nm));
            dec_report(nm);
        end

        // ---- starts at pi: INVERT must decide, by majority if it must ----
        begin
            int n_locked, n_failed, n_inverted, maj0;
            n_locked = 0; n_failed = 0; n_inverted = 0;
            maj0 = majority_decisions;
            $display("case 400 starts at pi: tt 400 MHz, edge at T/2 +-2 ps at 4 taps");
            for (int k = 0; k < 400; k++) begin
                reset_case(400.0, "tt");
                m.seed = 32'd1 + 32'd7919 * k;
                m.d0_ps = 1.5 * m.T_ps - 4.0 * m.tdc_ps + 4.0 * rnd_unit() - 2.0;
                run_until_done(3000);
                if (locked && !cal_fail) n_locked++;
                else begin
                    n_failed++;
                    reg_read(2'd2, st);
                    $display("  start %0d: d0 %.1f ps STATUS 0x%02h", k, m.d0_ps, st);
                end
                if (dut.u_seq.inv) n_inverted++;
            end
            $display("  starts at pi: %0d locked, %0d failed, %0d inverted, %0d decisions by majority",
                     n_locked, n_failed, n_inverted, majority_decisions - maj0);
            check(n_failed == 0 && n_locked == 400, $sformatf("starts at pi: none ends in FAIL (%0d)", n_failed));
            check(majority_decisions > maj0, "starts at pi: some decided by majority");
            dec_report("starts at pi");
        end

        // ---- asynchronous reset while running ----
        $display("case asynchronous reset while locked");
        reset_case(400.0, "tt");
        run_until_done(3000);
        @(posedge clk_div);
        #(m.T_ps);
        rst_n = 1'b0;
        #1;
        check(!locked && !pd_en && centre && sel == 4'd3 && !inv && !cal_fail && !clr,
              "reset asserts without a clock edge: unlocked, pd_en 0, centre 1, taps 4");
        #(m.T_ps);
        @(negedge clk_div);
        rst_n = 1'b1;
        mark();
        run_until_done(3000);
        check(locked, "relocks after reset");

        // ---- decision lengths against the counts ----
        $display("decision lengths (clk_div cycles, shortest..longest): CENTRE %0d..%0d, INVERT %0d..%0d, SEARCH %0d..%0d, FINE %0d..%0d, loss of lock %0d..%0d",
                 min_len[S_CENTRE], max_len[S_CENTRE], min_len[S_INVERT], max_len[S_INVERT],
                 min_len[S_SEARCH], max_len[S_SEARCH], min_len[S_FINE], max_len[S_FINE],
                 min_len[S_LOCKED], max_len[S_LOCKED]);
        check(min_len[S_CENTRE] == CENTRE_CYCLES && max_len[S_CENTRE] == CENTRE_CYCLES,
              $sformatf("CENTRE lasts %0d cycles", CENTRE_CYCLES));
        check(min_len[S_INVERT] == FIRST_SAMPLE + INVERT_AGREE,
              $sformatf("INVERT decides after settle %0d, synchroniser %0d and %0d agreeing samples at the soonest",
                        SETTLE_CYCLES, SYNC_CYCLES, INVERT_AGREE));
        check(max_len[S_INVERT] == FIRST_SAMPLE + INVERT_MAX_SAMPLES,
              $sformatf("INVERT decides by majority after %0d samples at the latest", INVERT_MAX_SAMPLES));
        check(min_len[S_SEARCH] == FIRST_SAMPLE + SEARCH_AGREE,
              $sformatf("each SEARCH count takes %0d cycles at the soonest", FIRST_SAMPLE + SEARCH_AGREE));
        check(min_len[S_FINE] == SYNC_CYCLES + FINE_CLEAN && max_len[S_FINE] == FINE_TIMEOUT,
              $sformatf("FINE locks after %0d cycles at the soonest and gives up after %0d",
                        SYNC_CYCLES + FINE_CLEAN, FINE_TIMEOUT));
        check(min_len[S_LOCKED] == LOSS_CYCLES && max_len[S_LOCKED] == LOSS_CYCLES,
              $sformatf("a loss of lock takes %0d cycles of lag or lead in a row", LOSS_CYCLES));
        check(dec_errors == 0,
              $sformatf("all %0d decisions match the counts and samples (%0d mismatched)", dec_checked, dec_errors));
        check(step_backs > 0, $sformatf("the search stepped back at %0d of its first (1,0) reads", step_backs));

        summary();
    end

    task automatic summary();
        $display("");
        $display("failures = %0d", n_fail);
        $display("fast_clock_flagged = %0d", fast_flagged);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    endtask

    // A case that hangs ends the run as a failure.
    initial begin
        #(64'd5_000_000_000);
        check(1'b0, "the bench finished within 5 ms of simulated time");
        summary();
    end
endmodule
