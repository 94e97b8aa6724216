`timescale 1ns/1ps
// slot_tune_cal: calibration sequencer of slot-tune (slope-sign bisection over the 5-bit code).
//
// Each comparison takes k = (lo + hi) >> 1, reads the detected swing at k and then at k + 1, and keeps
// [k + 1, hi] when it rose (cmp = 1), else [lo, k]. Five comparisons take [0, 31] to one code.
// One comparison is six 50 ns clock cycles; events fall on both clock edges (t in ns from its start):
//     0  code = k, det_rst = 1, sh_bot = sh_top = 1 (closed), cmp_clk = 0; cmp latched, [lo, hi] updated
//    50  det_rst = 0 (acquire k)
//   125  sh_bot = 0, sh_top = 0 (sample of k; sh_bp delays its own top-plate opening)
//   150  code = k + 1
//   175  det_rst = 1
//   200  det_rst = 0 (acquire k + 1)
//   250  sh_top = 1 (the bottom plate moves by the difference)
//   275  cmp_clk = 1 (decide)
//   300  = the next comparison's 0
// After the fifth comparison: code = lo (= hi), done = 1, en = 0, and the analog controls are parked at
// det_rst = 1, sh_top = sh_bot = 1, cmp_clk = 0 (the reset levels): with en = 0 the detector and the S/H
// are unbiased, and these levels tie every detector and S/H node to a driven level instead of leaving it
// floating; the comparator stays in its reset phase, drawing nothing.
//
// Reset: rst_n is asynchronous, active low, released through a two-flop synchronizer (rst_sync). Reset
// holds code 15, en = 1, det_rst = 1, sh_top = sh_bot = 1, cmp_clk = 0. The sequencer resets to the
// SECOND cycle of the first comparison (the t = 50 state, acquiring k = 15), and det_rst is forced high
// by the synchronizer (det_rst = drst | ~rst_sync): the rising edge that releases rst_sync is t = 50 ns
// of the first comparison, so the final code is on `code` at the 31st rising edge after rst_n rises
// (the 32nd when the synchronizer misses an edge).
//
// Outputs: code, en, done are flip-flops. det_rst, sh_top, sh_bot, cmp_clk change on both edges: each is
// the XOR of a rising-edge flop and a falling-edge flop (a dual-edge register: at each edge exactly one
// of the two changes, so the XOR output changes at most once and cannot glitch); det_rst is then OR'ed
// with ~rst_sync, which changes only at an edge where the sequencer is held. cmp reaches only flops.

module slot_tune_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       en,
    output logic       det_rst,
    output logic       sh_top,
    output logic       sh_bot,
    output logic       cmp_clk,
    output logic       done
);

    // ---- reset synchronizer ----
    logic sync1, rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1    <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            sync1    <= 1'b1;
            rst_sync <= sync1;
        end
    end

    // ---- sequencer state (rising edge) ----
    // cyc: cycle of the comparison, 0..5 (cycle c spans t = 50c .. 50c + 50 ns)
    // cnt: comparison 0..4
    logic [2:0] cyc;
    logic [2:0] cnt;
    logic [4:0] lo, hi;

    logic [4:0] k;
    assign k = 5'((6'(lo) + 6'(hi)) >> 1);

    // result of the comparison that ends at this edge (used at cyc == 5 only)
    logic [4:0] lo_next, hi_next, k_next;
    always_comb begin
        if (cmp) begin
            lo_next = k + 5'd1;
            hi_next = hi;
        end else begin
            lo_next = lo;
            hi_next = k;
        end
        k_next = 5'((6'(lo_next) + 6'(hi_next)) >> 1);
    end

    logic last;  // this edge ends the fifth comparison
    assign last = (cyc == 3'd5) && (cnt == 3'd4);

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            cyc  <= 3'd1;
            cnt  <= 3'd0;
            lo   <= 5'd0;
            hi   <= 5'd31;
            code <= 5'd15;
            done <= 1'b0;
            en   <= 1'b1;
        end else if (!done) begin
            case (cyc)
                3'd2: begin  // the edge at t = 150
                    cyc  <= 3'd3;
                    code <= k + 5'd1;
                end
                3'd5: begin  // the edge at t = 300: latch cmp, update, start the next comparison
                    lo  <= lo_next;
                    hi  <= hi_next;
                    cyc <= 3'd0;
                    if (last) begin
                        code <= lo_next;
                        done <= 1'b1;
                        en   <= 1'b0;
                    end else begin
                        code <= k_next;
                        cnt  <= cnt + 3'd1;
                    end
                end
                default: cyc <= cyc + 3'd1;
            endcase
        end
    end

    // ---- dual-edge controls ----
    // Wanted levels in each 25 ns half cycle: half h = 2 cyc (after a rising edge) or 2 cyc + 1 (after a
    // falling edge).    h:   0 1 2 3 4 5 6 7 8 9 10 11
    //               drst:   1 1 0 0 0 0 0 1 0 0 0  0
    //               shb:    1 1 1 1 1 0 0 0 0 0 0  0
    //               sht:    1 1 1 1 1 0 0 0 0 0 1  1
    //               cmpck:  0 0 0 0 0 0 0 0 0 0 0  1
    // Rising edge: the next state's cycle, even half. Falling edge: the present cycle, odd half.
    localparam logic [11:0] DRST_H  = 12'b0000_1000_0011;  // bit h
    localparam logic [11:0] SHB_H   = 12'b0000_0001_1111;
    localparam logic [11:0] SHT_H   = 12'b1100_0001_1111;
    localparam logic [11:0] CMPCK_H = 12'b1000_0000_0000;

    // the cycle and done flag that hold after this rising edge
    logic [2:0] cyc_after;
    logic       done_after;
    always_comb begin
        if (done) begin
            cyc_after  = cyc;
            done_after = 1'b1;
        end else begin
            case (cyc)
                3'd5:    cyc_after = 3'd0;
                default: cyc_after = cyc + 3'd1;
            endcase
            done_after = last;
        end
    end

    logic [3:0] want_r, want_f;  // {cmpck, sht, shb, drst}
    always_comb begin
        if (done_after)
            want_r = 4'b0111;  // parked
        else
            want_r = {CMPCK_H[{cyc_after, 1'b0}], SHT_H[{cyc_after, 1'b0}],
                      SHB_H[{cyc_after, 1'b0}], DRST_H[{cyc_after, 1'b0}]};
        if (done)
            want_f = 4'b0111;
        else
            want_f = {CMPCK_H[{cyc, 1'b1}], SHT_H[{cyc, 1'b1}], SHB_H[{cyc, 1'b1}], DRST_H[{cyc, 1'b1}]};
    end

    logic [3:0] q_r, q_f;  // outputs are q_r ^ q_f
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) q_r <= 4'b0110;  // the t = 50 state: sht, shb closed; drst from the synchronizer
        else           q_r <= want_r ^ q_f;
    end
    always_ff @(negedge clk or negedge rst_sync) begin
        if (!rst_sync) q_f <= 4'b0000;
        else           q_f <= want_f ^ q_r;
    end

    logic [3:0] q;
    assign q       = q_r ^ q_f;
    assign det_rst = q[0] | ~rst_sync;
    assign sh_bot  = q[1];
    assign sh_top  = q[2];
    assign cmp_clk = q[3];

endmodule
