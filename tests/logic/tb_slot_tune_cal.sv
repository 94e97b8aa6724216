`timescale 1ns/1ps
// Self-checking Icarus bench of slot_tune_cal alone, around a behavioural chain.
//
// The chain: with a tone the detected swing at code c is V(c) = 1000 - (c - b)^2, peaked at the best code b, and
// 0 while the detector is held in reset; with no tone every read is 0 (the detector's own level, alike in all). Each S/H half holds the read taken while
// its control is high, and the comparator latches cmp = (2 (N - P) + off > 0) when cmp_clk rises, off = +1 or -1
// its offset (it decides only ties, which a tone never gives).
// Cases, each against a reference bisection and the sequence table (architecture, "One comparison"; the check's
// window per "Interfaces"), every level sampled mid half cycle and every transition on a clock edge:
//   - a tone, best code 0..31, rst_n released at 7 clock phases (0.9 and 0.3 ns before a rising edge, 0.3 and
//     0.9 ns after, 12.5, 25 and 37.5 ns after), every other run with reset asserted mid-calibration; codes 0 and
//     31 run the no-tone check (the final code against the far end) and must come out with a tone (no flag, code
//     back on the final code by the 31st rising edge);
//   - no tone, both offset signs, at the same 7 phases: the check, no_tone = 1, code 15;
//   - manual code: on after DONE and mid-search, a change, off (a new search), and man_en high through reset;
//   - recalibration: a one-clock pulse mid-search and after DONE, a long pulse after DONE, a pulse after a
//     no-tone search (the flag cleared), each with the coil moved (a new best code);
//   - no output X or Z from the first reset on.
// The release exactly on a rising edge is a race in a zero-delay simulation and is not run.
// Prints `N passed, N failed`, `failures = N` and `unknown_outputs = N`; ends with $fatal on any failure.

module tb_slot_tune_cal;
    localparam real T = 50.0;
    localparam integer SETTLE = 64;  // the logic's wait after a request, in cycles

    logic clk = 1'b0;
    logic rst_n = 1'b1;        // power-up: flops unknown until the first reset at 1 ns
    logic cmp = 1'b0;
    logic recal = 1'b0, man_en = 1'b0;
    logic [4:0] man_code = 5'd0;
    logic [4:0] code;
    logic en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done, no_tone;

    slot_tune_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .recal(recal), .man_en(man_en), .man_code(man_code),
        .code(code), .en(en), .det_rst(det_rst), .sh_r(sh_r), .sh_p(sh_p), .sh_n(sh_n), .cmp_clk(cmp_clk),
        .done(done), .no_tone(no_tone)
    );

    // rising edges at 25 + 50 n ns
    always #(T / 2) clk = ~clk;

    // ---- the behavioural chain ----
    integer best = 15;
    logic   tone = 1'b1;
    integer off = 1;
    integer s_p = 0, s_n = 0;
    function automatic integer swing(input integer c, input integer b);
        swing = 1000 - (c - b) * (c - b);
    endfunction
    function automatic integer read(input integer c, input logic held);
        read = (held || !tone) ? 0 : swing(c, best);
    endfunction
    function automatic logic decide(input integer p, input integer n);
        decide = (2 * (n - p) + off > 0);
    endfunction
    // each half sampled mid-read at a falling edge (t = 75 for P, 175 for N), away from the edges at which the
    // control falls and the code moves; a half held in reset reads 0
    always @(negedge clk) begin
        #1;
        if (sh_p) s_p = read(code, det_rst);
        if (sh_n) s_n = read(code, det_rst);
    end
    always @(posedge cmp_clk) cmp <= decide(s_p, s_n);

    // ---- the reference ----
    integer k_ref[0:4];
    integer final_ref;         // code after the fifth comparison
    logic   check_ref;         // the no-tone check runs
    logic   flag_ref;          // no_tone expected
    integer after_ref;         // code after DONE
    real    t_end;             // DONE's rise after t0, ns

    task automatic reference();
        integer lo, hi, k, c;
        logic d, c_chk;
        lo = 0; hi = 31;
        for (c = 0; c < 5; c = c + 1) begin
            k = (lo + hi) / 2;
            k_ref[c] = k;
            if (decide(read(k, 1'b0), read(k + 1, 1'b0))) lo = k + 1; else hi = k;
        end
        final_ref = lo;
        check_ref = (lo == 0 || lo == 31);
        flag_ref = 1'b0;
        after_ref = lo;
        t_end = 1250.0;
        if (check_ref) begin
            d = (lo == 31);
            // d = 0 reads the far end on P, d = 1 on N
            c_chk = d ? decide(read(lo, 1'b0), read(31 - lo, 1'b0)) : decide(read(31 - lo, 1'b0), read(lo, 1'b0));
            if (c_chk == d) begin
                flag_ref = 1'b1;
                after_ref = 15;
            end
            t_end = 1500.0;
        end
    endtask

    // ---- bookkeeping ----
    integer n_pass = 0, n_fail = 0, n_unknown = 0;
    integer run_errors;
    string  case_name;
    logic checking = 1'b0;     // levels and transitions are being checked
    logic reset_seen = 1'b0;   // count unknown outputs from the first reset on
    realtime t0;               // start of the first comparison
    realtime t_done;           // when done last rose
    always @(posedge done) t_done = $realtime;
    integer code_moves = 0;
    always @(code) code_moves = code_moves + 1;

    task automatic error(input string what);
        run_errors = run_errors + 1;
        if (run_errors <= 5) $display("  FAIL %s b=%0d t=%0.3f: %s", case_name, best, $realtime, what);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        run_errors = 0;
    endtask

    task automatic end_case();
        if (run_errors == 0) n_pass = n_pass + 1;
        else begin
            n_fail = n_fail + 1;
            $display("  miss: %s, best code %0d, %0d errors", case_name, best, run_errors);
        end
    endtask

    function automatic logic has_unknown();
        // the XOR reduction is X when any bit is X or Z ($isunknown misreads known vectors in Icarus 13)
        has_unknown = ((^{code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done, no_tone}) === 1'bx);
    endfunction

    // {cmp_clk, sh_n, sh_p, sh_r, det_rst} at tc ns into a comparison window
    function automatic logic [4:0] window_levels(input real tc);
        window_levels = {tc >= 225.0, tc >= 125.0 && tc < 200.0, tc >= 25.0 && tc < 100.0, tc < 25.0,
                         (tc >= 25.0 && tc < 50.0) || (tc >= 125.0 && tc < 150.0)};
    endfunction

    // expected levels at r ns after t0: {no_tone, done, en, cmp_clk, sh_n, sh_p, sh_r, det_rst} and code
    localparam logic [7:0] RESET_LV = 8'b0_01_00010;
    task automatic expected(input real r, output logic [7:0] lv, output integer c_exp);
        integer c;
        real tc;
        if (r < 0.0) begin  // the reset state (waiting, after a request)
            lv = RESET_LV;
            c_exp = 15;
        end else if (r >= t_end) begin
            lv = {flag_ref, 7'b10_00011};
            c_exp = after_ref;
        end else if (r >= 1250.0) begin  // the check: P and N on the final code and the far end, then final
            tc = r - 1250.0;
            lv[7:5] = 3'b001;
            lv[4:0] = window_levels(tc);
            if (tc < 100.0)      c_exp = (final_ref == 31) ? final_ref : 31 - final_ref;
            else if (tc < 200.0) c_exp = (final_ref == 31) ? 31 - final_ref : final_ref;
            else                 c_exp = final_ref;
        end else begin
            c = $rtoi(r / 250.0);
            tc = r - 250.0 * c;
            lv[7:5] = 3'b001;
            lv[4:0] = window_levels(tc);
            c_exp = (tc < 100.0) ? k_ref[c] : k_ref[c] + 1;
        end
    endtask

    function automatic logic [7:0] levels();
        levels = {no_tone, done, en, cmp_clk, sh_n, sh_p, sh_r, det_rst};
    endfunction

    // every transition while checking: on a clock edge, to the expected level
    task automatic check_transition(input string name);
        real r, ph;
        logic [7:0] lv;
        integer c_exp;
        if (!checking) return;
        r = $realtime - t0;
        ph = r - 25.0 * $floor(r / 25.0 + 0.5);  // distance from the nearest half-cycle boundary
        if (ph > 0.001 || ph < -0.001) error($sformatf("%s moved off a clock edge (r = %0.3f ns)", name, r));
        #0.001;
        expected(r + 0.001, lv, c_exp);
        if (levels() !== lv || code !== c_exp[4:0])
            error($sformatf("%s moved to a wrong level at r = %0.3f ns: {flag done en cmpck shn shp shr drst} %b (want %b), code %0d (want %0d)",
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
    always @(no_tone) check_transition("no_tone");

    // levels and unknown outputs, in the middle of every half cycle
    always @(clk) begin
        logic [7:0] lv;
        integer c_exp;
        real r;
        #12.5;
        if (reset_seen && has_unknown()) begin
            n_unknown = n_unknown + 1;
            if (n_unknown <= 5) $display("  unknown output at t=%0.3f: code %b en %b det_rst %b sh_r %b sh_p %b sh_n %b cmp_clk %b done %b no_tone %b",
                                         $realtime, code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done, no_tone);
        end
        if (checking) begin
            r = $realtime - t0;
            expected(r, lv, c_exp);
            if (levels() !== lv || code !== c_exp[4:0])
                error($sformatf("level at r = %0.1f ns: {flag done en cmpck shn shp shr drst} %b (want %b), code %0d (want %0d)",
                                r, levels(), lv, code, c_exp));
        end
    end

    task automatic check_reset_levels(input string when);
        if (code !== 5'd15 || en !== 1'b1 || det_rst !== 1'b0 || sh_r !== 1'b1 || sh_p !== 1'b0 || sh_n !== 1'b0 ||
            cmp_clk !== 1'b0 || done !== 1'b0 || no_tone !== 1'b0)
            error($sformatf("reset levels %s: code %0d en %b det_rst %b sh_r %b sh_p %b sh_n %b cmp_clk %b done %b no_tone %b",
                            when, code, en, det_rst, sh_r, sh_p, sh_n, cmp_clk, done, no_tone));
    endtask

    task automatic check_parked(input integer want_code, input logic want_flag, input string when);
        if (code !== want_code[4:0] || levels() !== {want_flag, 7'b10_00011})
            error($sformatf("parked %s: code %0d (want %0d), {flag done en cmpck shn shp shr drst} %b (want %b)",
                            when, code, want_code, levels(), {want_flag, 7'b10_00011}));
    endtask

    // the next rising edge's time
    task automatic next_rise(output realtime t);
        @(posedge clk);
        t = $realtime;
    endtask

    // reset, asserted asynchronously (in the middle of a calibration when midreset), released at a phase:
    // |phase| ns before or phase ns after a rising edge; t0 is the 2nd rising edge after the release
    task automatic reset_and_release(input real phase, input logic midreset);
        realtime t_edge;
        checking = 1'b0;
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
        next_rise(t_edge);
        if (phase < 0.0) #(T + phase); else #(phase);
        t0 = t_edge + 2.0 * T;
        t_done = -1.0;
        checking = 1'b1;
        rst_n = 1'b1;
    endtask

    // to DONE and ten cycles on: DONE's edge, the code, the flag
    task automatic finish();
        while ($realtime < t0 + t_end + 10.0 * T) @(posedge clk);
        #1;
        checking = 1'b0;
        if (t_done != t0 + t_end)
            error($sformatf("done rose at %0.3f ns, want %0.3f ns", t_done, t0 + t_end));
        check_parked(after_ref, flag_ref, "at the end");
        if (tone && after_ref != best) error($sformatf("landed on %0d, best code %0d", after_ref, best));
    endtask

    task automatic cal_from_reset(input integer b, input real phase, input logic midreset, input logic tn,
                                  input integer o);
        best = b; tone = tn; off = o;
        reference();
        if (tn && final_ref != b) error("reference bisection does not reach b");
        reset_and_release(phase, midreset);
        finish();
    endtask

    // a request (recal pulse, or man_en falling) seen at the rising edge t_e1: the logic's third edge (two
    // synchronizer stages) enters the reset state, held SETTLE cycles; its last edge is the first comparison's t = 0
    task automatic expect_restart(input realtime t_e1, input integer b, input logic tn, input integer o);
        best = b; tone = tn; off = o;
        reference();
        t0 = t_e1 + (2.0 + SETTLE) * T;
        t_done = -1.0;
        #(t_e1 + 2.0 * T + 1.0 - $realtime);
        check_reset_levels("after the request");
        checking = 1'b1;
        finish();
    endtask

    // a recal pulse of n clocks, rising at `phase` ns after a rising edge
    task automatic pulse_recal(input integer n, input real phase, output realtime t_e1);
        realtime t_edge;
        checking = 1'b0;
        next_rise(t_edge);
        #(phase);
        recal = 1'b1;
        t_e1 = t_edge + T;
        fork
            begin
                #(n * T);
                recal = 1'b0;
            end
        join_none
    endtask

    task automatic case_recal(input string name, input integer b1, input integer b2, input integer wait_edges,
                              input integer n, input logic tn1);
        realtime t_e1;
        begin_case(name);
        best = b1; tone = tn1; off = 1;
        reference();
        reset_and_release(25.0, 1'b0);
        repeat (wait_edges) @(posedge clk);
        if (wait_edges > 40) begin
            if (done !== 1'b1 || no_tone !== flag_ref) error("not done before the request");
        end
        pulse_recal(n, 10.0, t_e1);
        expect_restart(t_e1, b2, 1'b1, 1);
        if (no_tone !== 1'b0) error("no_tone not cleared by the new search");
        end_case();
    endtask

    // manual code: on (after DONE or mid-search), a change of every bit, off (a new search)
    task automatic case_manual(input string name, input integer wait_edges, input integer x, input integer y,
                               input integer b2);
        realtime t_edge, t_e1;
        integer moves;
        begin_case(name);
        best = 20; tone = 1'b1; off = 1;
        reference();
        reset_and_release(12.5, 1'b0);
        repeat (wait_edges) @(posedge clk);
        checking = 1'b0;
        #7;
        man_code = x[4:0];
        #20;
        man_en = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_parked(x, 1'b0, "after man_en rises");
        repeat (10) @(posedge clk);
        #1;
        check_parked(x, 1'b0, "in manual");
        // a change: code goes straight from x to y, once
        #13;
        moves = code_moves;
        man_code = y[4:0];
        repeat (5) @(posedge clk);
        #1;
        moves = code_moves - moves;
        check_parked(y, 1'b0, "after man_code changes");
        if (moves != 1) error($sformatf("code moved %0d times on a change of man_code", moves));
        // off: a new search
        next_rise(t_edge);
        #(31.0);
        man_en = 1'b0;
        t_e1 = t_edge + T;
        expect_restart(t_e1, b2, 1'b1, 1);
        end_case();
    endtask

    // man_en high through reset: manual from the release on
    task automatic case_manual_reset();
        begin_case("manual through reset");
        man_code = 5'd9;
        man_en = 1'b1;
        best = 3; tone = 1'b1; off = 1;
        reset_and_release(12.5, 1'b0);
        checking = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_parked(9, 1'b0, "after the release");
        repeat (40) @(posedge clk);
        #1;
        check_parked(9, 1'b0, "40 cycles on");
        man_en = 1'b0;
        repeat (4) @(posedge clk);
        end_case();
    endtask

    // +vcd=FILE: one calibration (best code 17) dumped from rst_n rising to the 32nd rising edge, for the flow's
    // power report (benches/logic_flow.py)
    task automatic dump_calibration(input string file);
        realtime t_edge;
        best = 17; tone = 1'b1; off = 1;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        next_rise(t_edge);
        #12.5;
        $dumpfile(file);
        $dumpvars(0, dut);
        rst_n = 1'b1;
        repeat (32) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== 5'd17) $fatal(1, "tb_slot_tune_cal: the dumped calibration did not land on 17");
        $dumpflush;
    endtask

    real phases[0:6];
    integer b, p, s;
    string vcd_file;
    initial begin
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            #1;
            dump_calibration(vcd_file);
            $finish;
        end
        phases[0] = -0.9; phases[1] = -0.3; phases[2] = 0.3; phases[3] = 0.9;
        phases[4] = 12.5; phases[5] = 25.0; phases[6] = 37.5;
        #1;
        for (b = 0; b < 32; b = b + 1)
            for (p = 0; p < 7; p = p + 1) begin
                begin_case($sformatf("tone, release at %0.1f ns", phases[p]));
                cal_from_reset(b, phases[p], (p % 2) == 1, 1'b1, 1);
                if (no_tone !== 1'b0) error("no_tone set with a tone");
                end_case();
            end
        for (s = 0; s < 2; s = s + 1)
            for (p = 0; p < 7; p = p + 1) begin
                begin_case($sformatf("no tone, offset %0s, release at %0.1f ns", s ? "-" : "+", phases[p]));
                cal_from_reset(15, phases[p], (p % 2) == 1, 1'b0, s ? -1 : 1);
                if (no_tone !== 1'b1 || code !== 5'd15) error("no tone not flagged, or code not parked at 15");
                end_case();
            end
        case_recal("recal mid-search, one clock", 7, 24, 12, 1, 1'b1);
        case_recal("recal after done, one clock", 24, 7, 45, 1, 1'b1);
        case_recal("recal after done, ten clocks", 31, 0, 45, 10, 1'b1);
        case_recal("recal after a no-tone search", 15, 22, 50, 1, 1'b0);
        case_manual("manual after done, on, change, off", 45, 5, 26, 11);
        case_manual("manual mid-search, on, change, off", 14, 31, 0, 30);
        case_manual_reset();
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", n_unknown);
        if (n_fail != 0 || n_unknown != 0)
            $fatal(1, "tb_slot_tune_cal: %0d failed, %0d unknown outputs", n_fail, n_unknown);
        $finish;
    end
endmodule
