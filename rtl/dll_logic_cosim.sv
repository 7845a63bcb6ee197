`timescale 1ps/1ps
// dll_logic with one input and one output vector for ngspice's d_cosim, since vlnggen lists
// a module's ports in an order of its own. In the d_cosim instance line each vector is
// listed most significant bit first (benches/deck.py, LOGIC_IN and LOGIC_OUT).
module dll_logic_cosim (
    input  logic [17:0] din,
    output logic [17:0] dout
);
    dll_logic u_logic (
        .clk_div   (din[0]),
        .rst_n     (din[1]),
        .early     (din[2]),
        .late      (din[3]),
        .lag       (din[4]),
        .lead      (din[5]),
        .alive     (din[6]),
        .reg_addr  (din[8:7]),
        .reg_wdata (din[16:9]),
        .reg_we    (din[17]),
        .inv       (dout[0]),
        .sel       (dout[4:1]),
        .centre    (dout[5]),
        .pd_en     (dout[6]),
        .clr       (dout[7]),
        .locked    (dout[8]),
        .cal_fail  (dout[9]),
        .reg_rdata (dout[17:10])
    );
endmodule
