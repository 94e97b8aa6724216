// cmp_sa: the comparator as a continuous decision with its input-referred offset.
`include "disciplines.vams"

// out = vdd when inp - inn > vos (CMPO = 1: the read on INP, DN, is the larger), 0 below, a tanh of width
// vdec between: no latch, the logic latches the decision.
module cmp_sa_va(inp, inn, out, vdd, vss);
    input inp, inn;
    output out;
    inout vdd, vss;
    electrical inp, inn, out, vdd, vss;

    parameter real vos  = 0;
    parameter real vdec = 20e-6 from (0:inf);

    analog begin
        V(out, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh((V(inp, inn) - vos) / vdec));
    end
endmodule
