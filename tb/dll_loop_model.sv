`timescale 1ps/1ps
// Behavioural loop around the logic: ext_clk, the divider, the line with its latency, the
// window's samplers and the pump. Each ext edge comes back as an int edge D mod T later,
// D = d0 + taps td(vd) + inv T/2; for m = ceil(D/T) cycles after a tap or inversion change
// the samplers read the switching line and give random values.
module dll_loop_model (
    output logic       ext,
    output logic       clk_div,
    output logic       early,
    output logic       late,
    output logic       lag,
    output logic       lead,
    output logic       alive,
    input  logic       inv,
    input  logic [3:0] sel,
    input  logic       centre,
    input  logic       pd_en,
    input  logic       clr
);
    // parameters, set by the bench between cases
    real T_ps      = 2500.0;  // ext_clk period
    real tdc_ps    = 300.0;   // cell delay at the span centre
    real d0_ps     = 600.0;   // receiver, mux and output buffer
    real wk        = 1.35;    // W / td
    real delta_ps  = 140.0;   // lag and lead threshold
    real kcp       = 4.0e-5;  // V per ps of error a cycle: 2 Icp / C
    real vspan     = 0.3;     // vd from +vspan (0 %) to -vspan (100 %)
    real jit_ps    = 3.0;     // random jitter, uniform +-
    real pj_ps     = 0.0;     // periodic jitter, peak to peak
    int  pj_cycles = 50;      // its period in ext cycles
    real spe_ps    = 0.0;     // static phase error: the pump balances at this edge error
    bit  int_stopped = 1'b0;
    bit  force_lag   = 1'b0;
    bit  force_lead  = 1'b0;
    int unsigned seed = 32'd1;

    logic lag_q, lead_q;
    assign lag  = lag_q | force_lag;
    assign lead = lead_q | force_lead;

    // state
    real vd        = 0.0;
    real te_ps     = 0.0;     // latest int edge after its ext edge, 0..T
    real err_ps    = 0.0;     // its edge error, int late > 0
    int  ext_count = 0;       // ext cycles since the bench's last mark
    int  latency   = 0;       // m of the path in use
    int  invalid   = 0;       // ext cycles of switching left
    logic [2:0] div_cnt = 3'd0;
    logic [3:0] sel_q = 4'd3;
    logic       inv_q = 1'b0;

    initial begin
        ext = 1'b0; clk_div = 1'b0;
        early = 1'b0; late = 1'b0; lag_q = 1'b0; lead_q = 1'b0; alive = 1'b0;
    end

    function automatic real wrap(input real t, input real per);
        return t - per * $floor(t / per);
    endfunction

    function automatic real span_x();
        real x;
        x = (vspan - vd) / (2.0 * vspan);
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        return x;
    endfunction

    function automatic real td_cell();
        return tdc_ps * (0.6 + 0.8 * span_x());
    endfunction

    function automatic real line_delay();
        return d0_ps + real'(int'(sel) + 1) * td_cell() + (inv ? T_ps / 2.0 : 0.0);
    endfunction

    // uniform in [0, 1)
    function automatic real uniform();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return real'(seed % 32'd1000003) / 1000003.0;
    endfunction

    // ext_clk, and clk_div = ext / 8 rising with it
    initial begin
        forever begin
            #(T_ps / 2.0) ext = 1'b1;
            div_cnt = div_cnt + 3'd1;
            if (div_cnt == 3'd1) clk_div = 1'b1;
            if (div_cnt == 3'd5) clk_div = 1'b0;
            ext_count = ext_count + 1;
            #(T_ps / 2.0) ext = 1'b0;
        end
    end

    // one int edge per ext edge
    real jit;
    initial begin
        forever begin
            @(posedge ext);
            #1;  // after the logic's clk_div edge, as the line sees its new outputs
            if (centre) vd = 0.0;
            latency = int'($ceil(line_delay() / T_ps));
            if (sel != sel_q || inv != inv_q) invalid = latency;
            sel_q = sel;
            inv_q = inv;
            jit = jit_ps * (2.0 * uniform() - 1.0)
                + 0.5 * pj_ps * $sin(6.283185307 * real'(ext_count) / real'(pj_cycles));
            te_ps = wrap(line_delay() + jit, T_ps);
            if (te_ps > 1.0) #(te_ps - 1.0);
            if (!int_stopped) int_edge();
        end
    end

    task automatic int_edge();
        real w;
        w = wk * td_cell();
        if (invalid > 0) begin
            invalid = invalid - 1;
            early   = uniform() < 0.5;
            late    = uniform() < 0.5;
            lag_q   = uniform() < 0.5;
            lead_q  = uniform() < 0.5;
        end else begin
            early  = te_ps < T_ps / 2.0;
            late   = wrap(te_ps - w, T_ps) < T_ps / 2.0;
            lag_q  = wrap(te_ps - delta_ps, T_ps) < T_ps / 2.0;
            lead_q = wrap(te_ps + delta_ps, T_ps) >= T_ps / 2.0;
        end
        if (!clr) alive = 1'b1;
        err_ps = (te_ps >= T_ps / 2.0) ? te_ps - T_ps : te_ps;
        if (pd_en && !centre) begin
            vd = vd + kcp * (err_ps - spe_ps);
            if (vd > 0.8) vd = 0.8;
            if (vd < -0.8) vd = -0.8;
        end
    endtask

    always @(posedge clr) alive = 1'b0;

    // span position, % (0 = shortest delay)
    function automatic real span_pct();
        return 100.0 * (vspan - vd) / (2.0 * vspan);
    endfunction

    // window reading of a tap count at the span centre, without jitter: {early, late, lag}
    function automatic logic [2:0] region(input int taps, input logic inv_in);
        real te, w;
        te = wrap(d0_ps + real'(taps) * tdc_ps + (inv_in ? T_ps / 2.0 : 0.0), T_ps);
        w  = wk * tdc_ps;
        return {te < T_ps / 2.0, wrap(te - w, T_ps) < T_ps / 2.0, wrap(te - delta_ps, T_ps) < T_ps / 2.0};
    endfunction

    // edge error of a tap count at the span centre, without jitter, int late > 0
    function automatic real centre_error(input int taps, input logic inv_in);
        real te;
        te = wrap(d0_ps + real'(taps) * tdc_ps + (inv_in ? T_ps / 2.0 : 0.0), T_ps);
        return (te >= T_ps / 2.0) ? te - T_ps : te;
    endfunction
endmodule
