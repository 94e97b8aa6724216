// dtc_array: the switched array at its RF port, at the tone's frequency.
`include "constants.vams"
`include "disciplines.vams"

module dtc_array_va(rf, vss, b4, b3, b2, b1, b0, cmon, gmon);
    inout rf, vss;
    input b4, b3, b2, b1, b0;
    output cmon, gmon;
    electrical rf, vss, b4, b3, b2, b1, b0, cmon, gmon, x;

    // C and G at f0: fixed part and one weight a bit (fitted by model_fit and model_cal)
    parameter real c0  = 1e-12 from (0:inf);
    parameter real dc0 = 0 from [0:inf);
    parameter real dc1 = 0 from [0:inf);
    parameter real dc2 = 0 from [0:inf);
    parameter real dc3 = 0 from [0:inf);
    parameter real dc4 = 0 from [0:inf);
    parameter real g0  = 1e-6 from (0:inf);
    parameter real dg0 = 0;
    parameter real dg1 = 0;
    parameter real dg2 = 0;
    parameter real dg3 = 0;
    parameter real dg4 = 0;
    parameter real f0  = 790e6 from (0:inf);
    // code lines: logic threshold and a smooth width
    parameter real vth = 0.9;
    parameter real vw  = 0.02 from (0:inf);

    real s0, s1, s2, s3, s4, c, g, w, b, rs, cs;

    analog begin
        s0 = 0.5 * (1 + tanh((V(b0, vss) - vth) / vw));
        s1 = 0.5 * (1 + tanh((V(b1, vss) - vth) / vw));
        s2 = 0.5 * (1 + tanh((V(b2, vss) - vth) / vw));
        s3 = 0.5 * (1 + tanh((V(b3, vss) - vth) / vw));
        s4 = 0.5 * (1 + tanh((V(b4, vss) - vth) / vw));
        // C(code) = C0 + sum b_i dC_i; the loss adds the same way as a conductance at f0
        c = c0 + s0 * dc0 + s1 * dc1 + s2 * dc2 + s3 * dc3 + s4 * dc4;
        g = g0 + s0 * dg0 + s1 * dg1 + s2 * dg2 + s3 * dg3 + s4 * dg4;
        // the series R-C with Y = g + j w c at f0 (Q = w c / g)
        w = 2 * `M_PI * f0;
        b = w * c;
        rs = g / (g * g + b * b);
        cs = (g * g + b * b) / (w * b);
        I(rf, x) <+ V(rf, x) / rs;
        I(x, vss) <+ ddt(cs * V(x, vss));
        // monitors for the tank's envelope: 1 V a pF, 1 V a mS
        V(cmon, vss) <+ c * 1e12;
        V(gmon, vss) <+ g * 1e3;
    end
endmodule
