// pkdet: peak detector with its ripple filter, as gain times envelope through a first-order low-pass.
`include "disciplines.vams"

// Acquiring (drst low): out settles to vz + gain * in^expo with tau_acq; vz is the no-tone level, which sits well
// above the reset level (the follower's own bias), and the power law passes through the three reads that set it.
// In reset (drst high): out falls to vrst with tau_rst. in is the tone's amplitude at the tank node, not the tone.
module pkdet_va(in, out, drst, vss);
    input in, drst;
    output out;
    inout vss;
    electrical in, out, drst, vss;

    parameter real gain    = 0.5 from (0:inf);
    parameter real expo    = 1 from (0:inf);
    parameter real vz      = 0;
    parameter real vrst    = 0;
    parameter real tau_acq = 10e-9 from (0:inf);
    parameter real tau_rst = 2e-9 from (0:inf);
    parameter real vth     = 0.9;
    parameter real vw      = 0.02 from (0:inf);

    real r, target, tau;

    analog begin
        r = 0.5 * (1 + tanh((V(drst, vss) - vth) / vw));
        target = (1 - r) * (vz + gain * pow(abs(V(in, vss)) + 1e-9, expo)) + r * vrst;
        tau = (1 - r) * tau_acq + r * tau_rst;
        I(out, vss) <+ V(out, vss) - target;
        I(out, vss) <+ ddt(tau * V(out, vss));
    end
endmodule
