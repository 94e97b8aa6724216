`timescale 1ns/1ps
// slot_tune_cal_cosim: a thin wrapper for ngspice's d_cosim (Icarus, simulation="ivlng"): one input vector
// and one output vector.
//   din[0] = clk, din[1] = rst_n, din[2] = cmp
//   dout[4:0] = code[4:0], dout[5] = en, dout[6] = det_rst, dout[7] = sh_r, dout[8] = sh_p, dout[9] = sh_n,
//   dout[10] = cmp_clk. done is not brought out: done = ~en.
// In the d_cosim instance a vector's bits go MSB first:
//   adut [cmp rst_n clk] [cmpck shn shp shr drst en b4 b3 b2 b1 b0] slot_tune_cal_model

module slot_tune_cal_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);
    logic [4:0] code;
    logic       en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done;

    slot_tune_cal u_cal (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .code    (code),
        .en      (en),
        .det_rst (det_rst),
        .sh_r    (sh_r),
        .sh_p    (sh_p),
        .sh_n    (sh_n),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    assign dout = {cmp_clk, sh_n, sh_p, sh_r, det_rst, en, code};
endmodule
