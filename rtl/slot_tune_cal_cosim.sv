`timescale 1ns/1ps
// d_cosim wrapper of slot_tune_cal (Icarus, simulation="ivlng"): one input and one output vector.
// A d_cosim instance lists a vector's bits MSB first:
//   ACAL [mc4 mc3 mc2 mc1 mc0 man recal cmp rstn clk] [notone done cmpck shn shp shr drst en c4 c3 c2 c1 c0] cosim

module slot_tune_cal_cosim (
    input  logic [9:0]  din,   // {man_code, man_en, recal, cmp, rst_n, clk}
    output logic [12:0] dout   // {no_tone, done, cmp_clk, sh_n, sh_p, sh_r, det_rst, en, code}
);
    logic [4:0] code;
    logic       en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done, no_tone;

    slot_tune_cal u_cal (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .recal    (din[3]),
        .man_en   (din[4]),
        .man_code (din[9:5]),
        .code     (code),
        .en       (en),
        .det_rst  (det_rst),
        .sh_r     (sh_r),
        .sh_p     (sh_p),
        .sh_n     (sh_n),
        .cmp_clk  (cmp_clk),
        .done     (done),
        .no_tone  (no_tone)
    );

    assign dout = {no_tone, done, cmp_clk, sh_n, sh_p, sh_r, det_rst, en, code};
endmodule
