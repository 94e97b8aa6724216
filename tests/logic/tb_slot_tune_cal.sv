`timescale 1ns/1ps
// tb_slot_tune_cal: self-checking Icarus bench of slot_tune_cal alone.
//
// A behavioural tank stands in for the analog chain: the detected swing at code c is V(c) = 1000 - (c - b)^2,
// peaked at the chosen best code b. The S/H's P half holds V(code) read while sh_p is high, its N half while sh_n is,
// and the comparator latches cmp = (N > P) when cmp_clk rises and holds it until the next rise (a latch at a
// rail, 0 after power-up).
// For every b in 0..31 and for rst_n released at 7 phases of the 50 ns clock (0.9 and 0.3 ns before a rising
// edge, 0.3 and 0.9 ns after it, and 12.5, 25 and 37.5 ns after it) the bench checks:
//   - the reset levels (code 15, en 1, det_rst 0, sh_r 1, sh_p 0, sh_n 0, cmp_clk 0, done 0), also when reset
//     is asserted in the middle of a calibration (every other run);
//   - that rst_sync releases at the 2nd rising edge after rst_n rises (that edge is t = 0 of the first
//     comparison, whose first half cycle has the reset state's levels), and every level of code, det_rst, sh_r, sh_p,
//     sh_n, cmp_clk, en, done in the middle of every 25 ns half cycle against the table of one comparison
//     (architecture, "One comparison"; times in ns from its start), and that every transition falls on a clock
//     edge with the expected new level (no extra or early transitions);
//   - that the final code equals b (exact: the model is ideal) and is on `code` at the 27th rising edge after
//     rst_n rises, with done rising at that edge, the parked levels (sh_r 1, det_rst 1, sh_p 0, sh_n 0,
//     cmp_clk 0, en 0) after it, and nothing moving afterwards;
//   - that no output is X or Z from the first reset on (counted at every half-cycle sample).
// The release exactly on a rising edge is a race in a zero-delay simulation and is not run; the case where the
// synchronizer misses an edge (final code at the 28th edge) belongs to a gate-level simulation.
// Prints `N passed, N failed`, `failures = N` and `unknown_outputs = N`; ends with $fatal on any failure.

module tb_slot_tune_cal;
    localparam real T = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;        // power-up: flops unknown until the first reset at 1 ns
    logic cmp = 1'b0;
    logic [4:0] code;
    logic en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done;

    slot_tune_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .en(en), .det_rst(det_rst),
        .sh_r(sh_r), .sh_p(sh_p), .sh_n(sh_n), .cmp_clk(cmp_clk), .done(done)
    );

    // rising edges at 25 + 50 n ns
    always #(T / 2) clk = ~clk;

    // ---- the behavioural tank, S/H and comparator ----
    integer best;
    integer s_p, s_n;
    function automatic integer swing(input integer c, input integer b);
        swing = 1000 - (c - b) * (c - b);
    endfunction
    // each half tracks while its control is high; sampled mid-read at falling edges (t = 75 for P, 175 for N),
    // away from the edge at which the control falls and the code moves
    always @(negedge clk) begin
        #1;
        if (sh_p) s_p = swing(code, best);
        if (sh_n) s_n = swing(code, best);
    end
    always @(posedge cmp_clk) cmp <= (s_n > s_p);

    // ---- bookkeeping ----
    integer n_pass = 0, n_fail = 0, n_unknown = 0;
    integer run_errors;
    logic checking = 1'b0;     // transitions are being checked
    logic reset_seen = 1'b0;   // count unknown outputs from the first reset on
    realtime t0;               // start of the first comparison
    realtime t_done;           // when done last rose
    always @(posedge done) t_done = $realtime;
    integer k_ref[0:4];        // the reference bisection
    integer final_ref;

    task automatic error(input string what);
        run_errors = run_errors + 1;
        if (run_errors <= 5) $display("  FAIL b=%0d t=%0.3f: %s", best, $realtime, what);
    endtask

    function automatic logic has_unknown();
        // the XOR reduction is X when any bit is X or Z ($isunknown misreads known vectors in Icarus 13)
        has_unknown = ((^{code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done}) === 1'bx);
    endfunction

    // expected levels at r ns after t0 (r >= 0): {done, en, cmp_clk, sh_n, sh_p, sh_r, det_rst} and code
    task automatic expected(input real r, output logic [6:0] lv, output integer c_exp);
        integer c;
        real tc;
        if (r >= 1250.0) begin
            lv = 7'b10_00011;
            c_exp = final_ref;
        end else begin
            c = $rtoi(r / 250.0);
            tc = r - 250.0 * c;
            lv[6] = 1'b0;
            lv[5] = 1'b1;
            lv[4] = (tc >= 225.0);
            lv[3] = (tc >= 125.0 && tc < 200.0);
            lv[2] = (tc >= 25.0 && tc < 100.0);
            lv[1] = (tc < 25.0);
            lv[0] = (tc >= 25.0 && tc < 50.0) || (tc >= 125.0 && tc < 150.0);
            c_exp = (tc < 100.0) ? k_ref[c] : k_ref[c] + 1;
        end
    endtask

    function automatic logic [6:0] levels();
        levels = {done, en, cmp_clk, sh_n, sh_p, sh_r, det_rst};
    endfunction

    // every transition after the release: on a clock edge, to the expected level
    task automatic check_transition(input string name);
        real r, ph;
        logic [6:0] lv;
        integer c_exp;
        if (!checking) return;
        r = $realtime - t0;
        ph = r - 25.0 * $rtoi(r / 25.0 + 0.5);  // distance from the nearest half-cycle boundary
        if (ph > 0.001 || ph < -0.001) error($sformatf("%s moved off a clock edge (r = %0.3f ns)", name, r));
        #0.001;
        expected(r + 0.001, lv, c_exp);
        if (levels() !== lv || code !== c_exp[4:0])
            error($sformatf("%s moved to a wrong level at r = %0.3f ns: {done en cmpck shn shp shr drst} %b (want %b), code %0d (want %0d)",
                            name, r, levels(), lv, code, c_exp));
    endtask
    always @(code)    check_transition("code");
    always @(det_rst) check_transition("det_rst");
    always @(sh_r)    check_transition("sh_r");
    always @(sh_p)    check_transition("sh_p");
    always @(sh_n)    check_transition("sh_n");
    always @(cmp_clk) check_transition("cmp_clk");
    always @(en)      check_transition("en");
    always @(done)    check_transition("done");

    // unknown outputs, at every half cycle (sampled mid-way between edges)
    always @(clk) begin
        #12.5;
        if (reset_seen && has_unknown()) begin
            n_unknown = n_unknown + 1;
            if (n_unknown <= 5) $display("  unknown output at t=%0.3f: code %b en %b det_rst %b sh_r %b sh_p %b sh_n %b cmp_clk %b done %b",
                                         $realtime, code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done);
        end
    end

    task automatic check_reset_levels(input string when);
        if (code !== 5'd15 || en !== 1'b1 || det_rst !== 1'b0 || sh_r !== 1'b1 || sh_p !== 1'b0 || sh_n !== 1'b0 ||
            cmp_clk !== 1'b0 || done !== 1'b0)
            error($sformatf("reset levels %s: code %0d en %b det_rst %b sh_r %b sh_p %b sh_n %b cmp_clk %b done %b",
                            when, code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done));
    endtask

    // the next rising edge's time
    task automatic next_rise(output realtime t);
        @(posedge clk);
        t = $realtime;
    endtask

    task automatic run(input integer b, input real phase, input logic midreset);
        realtime t_edge, t_e1;
        integer lo, hi, k, c, e;
        run_errors = 0;
        best = b;
        // reference bisection
        lo = 0; hi = 31;
        for (c = 0; c < 5; c = c + 1) begin
            k = (lo + hi) / 2;
            k_ref[c] = k;
            if (swing(k + 1, b) > swing(k, b)) lo = k + 1; else hi = k;
        end
        final_ref = lo;
        if (lo != b) error("reference bisection does not reach b");

        // reset, asserted asynchronously (in the middle of a calibration when midreset)
        if (midreset) begin
            next_rise(t_edge);
            #(7.3);
            rst_n = 1'b1;
            repeat (17) @(posedge clk);
            #(11.1);
        end
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.5;
        check_reset_levels("just after rst_n falls");
        repeat (3) @(posedge clk);
        #1;
        check_reset_levels("held");

        // release at the chosen phase: |phase| ns before or phase ns after a rising edge
        next_rise(t_edge);
        if (phase < 0.0) #(T + phase); else #(phase);
        t_e1 = t_edge + T;   // the first rising edge after the release
        t0 = t_e1 + T;       // edge 2, which releases rst_sync, is t = 0 of the first comparison
        t_done = -1.0;
        checking = 1'b1;
        rst_n = 1'b1;
        for (e = 1; e <= 40; e = e + 1) @(posedge clk);
        #1;
        checking = 1'b0;
        if (t_done != t_e1 + 26.0 * T)
            error($sformatf("done rose at %0.3f ns, want the 27th rising edge at %0.3f ns", t_done, t_e1 + 26.0 * T));
        if (code !== final_ref[4:0]) error($sformatf("final code %0d, want %0d", code, final_ref));
        if (done !== 1'b1 || en !== 1'b0) error("done/en not set at the end");
        if (final_ref != b) error($sformatf("landed on %0d, best code %0d", final_ref, b));
        if (run_errors == 0) n_pass = n_pass + 1; else n_fail = n_fail + 1;
    endtask

    // level sampler: in the middle of every half cycle while checking
    always @(clk) begin
        logic [6:0] lv;
        integer c_exp;
        real r;
        #12.5;
        if (checking) begin
            r = $realtime - t0;
            if (r >= 0.0) begin
                expected(r, lv, c_exp);
                if (levels() !== lv || code !== c_exp[4:0])
                    error($sformatf("level at r = %0.1f ns: {done en cmpck shn shp shr drst} %b (want %b), code %0d (want %0d)",
                                    r, levels(), lv, code, c_exp));
            end
        end
    end

    real phases[0:6];
    integer b, p;
    initial begin
        phases[0] = -0.9; phases[1] = -0.3; phases[2] = 0.3; phases[3] = 0.9;
        phases[4] = 12.5; phases[5] = 25.0; phases[6] = 37.5;
        #1;
        for (b = 0; b < 32; b = b + 1)
            for (p = 0; p < 7; p = p + 1)
                run(b, phases[p], (p % 2) == 1);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", n_unknown);
        if (n_fail != 0 || n_unknown != 0)
            $fatal(1, "tb_slot_tune_cal: %0d failed, %0d unknown outputs", n_fail, n_unknown);
        $finish;
    end
endmodule
