// sh_bp: two track-and-hold halves on one input, frozen together while shr is high.
`include "disciplines.vams"

// Plate P tracks in while shp is high and holds otherwise; N likewise with shn; Z, the joined plates' level,
// tracks in while shr is high. dp = vdd / 2 + (P - Z), dn = vdd / 2 + (N - Z): the difference is the two reads'
// (alpha = 1: the comparator's offset is referred to the S/H input), the common mode mid-rail. Each switch is a
// conductance of 1 S times its control's tanh.
module sh_bp_va(in, shr, shp, shn, dp, dn, vdd, vss);
    input in, shr, shp, shn;
    output dp, dn;
    inout vdd, vss;
    electrical in, shr, shp, shn, dp, dn, vdd, vss, xp, xn, xz;

    parameter real tau_t = 1e-9 from (0:inf);
    parameter real vth   = 0.9;
    parameter real vw    = 0.02 from (0:inf);
    // an open switch's leak: keeps a plate's DC point defined, droop ~1e3 s
    parameter real gleak = 1e-12 from (0:inf);

    real sp, sn, sr;

    analog begin
        sp = 0.5 * (1 + tanh((V(shp, vss) - vth) / vw));
        sn = 0.5 * (1 + tanh((V(shn, vss) - vth) / vw));
        sr = 0.5 * (1 + tanh((V(shr, vss) - vth) / vw));
        // each plate: a hold capacitance tau_t (1 F scale) with its switch's conductance to in
        I(xp, vss) <+ ddt(tau_t * V(xp, vss)) + (sp + gleak) * V(xp, in);
        I(xn, vss) <+ ddt(tau_t * V(xn, vss)) + (sn + gleak) * V(xn, in);
        I(xz, vss) <+ ddt(tau_t * V(xz, vss)) + (sr + gleak) * V(xz, in);
        V(dp, vss) <+ 0.5 * V(vdd, vss) + V(xp, xz);
        V(dn, vss) <+ 0.5 * V(vdd, vss) + V(xn, xz);
    end
endmodule
