// tank_env: the calibration bench's tank as a quasi-static envelope at f0, not a carrier.
`include "constants.vams"
`include "disciplines.vams"

// |V(RF)| of the tone source (vs peak, open circuit, behind rsrc) into the coil (l, ql as a series R) in
// parallel with the array's Y = g + j w c, read from the array model's monitors; the amplitude follows its
// quasi-static value with the tank's own envelope time constant 2 C / G.
module tank_env_va(cmon, gmon, env, vss);
    input cmon, gmon;
    output env;
    inout vss;
    electrical cmon, gmon, env, vss;

    parameter real l    = 14.49e-9 from (0:inf);
    parameter real ql   = 30 from (0:inf);
    parameter real rsrc = 1050 from (0:inf);
    parameter real vs   = 0.6325 from [0:inf);
    parameter real f0   = 790e6 from (0:inf);

    real w, c, g, rl, gl, bl, gt, bt, a, tau;

    analog begin
        w = 2 * `M_PI * f0;
        c = V(cmon, vss) * 1e-12;
        g = V(gmon, vss) * 1e-3;
        // coil with its loss in series
        rl = w * l / ql;
        gl = rl / (rl * rl + w * w * l * l);
        bl = w * l / (rl * rl + w * w * l * l);
        gt = g + gl;
        bt = w * c - bl;
        a = vs / sqrt(pow(1 + rsrc * gt, 2) + pow(rsrc * bt, 2));
        tau = 2 * c / (gt + 1 / rsrc);
        I(env, vss) <+ V(env, vss) - a;
        I(env, vss) <+ ddt(tau * V(env, vss));
    end
endmodule
