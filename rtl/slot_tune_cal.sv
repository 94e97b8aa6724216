`timescale 1ns/1ps
// slot_tune_cal: calibration sequencer of slot-tune (slope-sign bisection over the 5-bit code).
//
// Each comparison takes k = (lo + hi) >> 1, reads the detected swing at k on the S/H's P half and at k + 1 on
// its N half, and keeps [k + 1, hi] when it rose (cmp = 1), else [lo, k]. Five comparisons take [0, 31] to one
// code. One comparison is five 50 ns clock cycles (architecture, "One comparison"); controls move on both clock
// edges (t in ns from its start, which is a rising edge):
//     0  code = k; sh_r = 1 (outputs to VCM, plates joined); cmp latched and [lo, hi] updated at this edge
//    25  sh_r = 0 (sh_bp opens both B, then G); det_rst = 1; sh_p = 1 (P's T closes after G opens)
//    50  det_rst = 0: acquire k
//   100  sh_p = 0: P holds V(k); code = k + 1
//   125  det_rst = 1; sh_n = 1
//   150  det_rst = 0: acquire k + 1
//   200  sh_n = 0: N holds V(k + 1)
//   225  cmp_clk = 1: decide and latch
//   250  cmp_clk = 0 = the next comparison's 0
// After the fifth comparison (at its t = 250): code = lo (= hi), done = 1, en = 0, and the analog controls are
// parked at sh_r = 1, det_rst = 1, sh_p = sh_n = 0, cmp_clk = 0: with en = 0 the detector and the S/H are
// unbiased, and these levels tie every detector and S/H node to a driven level.
//
// Reset: rst_n is asynchronous, active low, released through a two-flop synchronizer (rst_sync). Reset holds
// code 15, en = 1, sh_r = 1, det_rst = 0, sh_p = sh_n = 0, cmp_clk = 0: the first comparison's first half cycle
// (t = 0 to 25), as in every other comparison. det_rst stays low in reset so that the detector is acquiring when
// the first comparison's reset comes, as it is before each later one (design review C3). The rising edge that
// releases rst_sync (the 2nd after rst_n rises) is that comparison's t = 0, so the fifth decision's code is on
// `code` at the 27th rising edge after rst_n rises (the 28th when the synchronizer misses an edge), before the 32nd.
//
// Outputs: code, en, done are flip-flops. det_rst, sh_r, sh_p, sh_n, cmp_clk change on both edges: each is the
// XOR of a rising-edge flop and a falling-edge flop (a dual-edge register: at each edge exactly one of the two
// changes, so the XOR output changes at most once and cannot glitch); det_rst is then AND'ed with rst_sync, which
// falls before the flops it resets and rises at an edge where det_rst stays low. cmp reaches only flops.

module slot_tune_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       en,
    output logic       det_rst,
    output logic       sh_r,
    output logic       sh_p,
    output logic       sh_n,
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
    // cyc: cycle of the comparison, 0..4 (cycle c spans t = 50c .. 50c + 50 ns); cnt: comparison 0..4
    logic [2:0] cyc;
    logic [2:0] cnt;
    logic [4:0] lo, hi;

    logic [4:0] k;
    assign k = 5'((6'(lo) + 6'(hi)) >> 1);

    // result of the comparison that ends at this edge (used at cyc == 4 only)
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
    assign last = (cyc == 3'd4) && (cnt == 3'd4);

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            cyc  <= 3'd0;
            cnt  <= 3'd0;
            lo   <= 5'd0;
            hi   <= 5'd31;
            code <= 5'd15;
            done <= 1'b0;
            en   <= 1'b1;
        end else if (!done) begin
            case (cyc)
                3'd1: begin  // the edge at t = 100: read k + 1 next
                    cyc  <= 3'd2;
                    code <= k + 5'd1;
                end
                3'd4: begin  // the edge at t = 250: latch cmp, update, start the next comparison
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
    // falling edge).    h:   0 1 2 3 4 5 6 7 8 9
    //               shr:    1 0 0 0 0 0 0 0 0 0
    //               drst:   0 1 0 0 0 1 0 0 0 0
    //               shp:    0 1 1 1 0 0 0 0 0 0
    //               shn:    0 0 0 0 0 1 1 1 0 0
    //               cmpck:  0 0 0 0 0 0 0 0 0 1
    // Rising edge: the next state's cycle, even half. Falling edge: the present cycle, odd half.
    localparam logic [9:0] SHR_H   = 10'b00_0000_0001;  // bit h
    localparam logic [9:0] DRST_H  = 10'b00_0010_0010;
    localparam logic [9:0] SHP_H   = 10'b00_0000_1110;
    localparam logic [9:0] SHN_H   = 10'b00_1110_0000;
    localparam logic [9:0] CMPCK_H = 10'b10_0000_0000;
    localparam logic [4:0] PARKED  = 5'b00011;  // {cmpck, shn, shp, shr, drst}
    localparam logic [4:0] RESET   = 5'b00010;  // h = 0: sh_r high, the detector acquiring

    // the cycle and done flag that hold after this rising edge
    logic [2:0] cyc_after;
    logic       done_after;
    always_comb begin
        if (done) begin
            cyc_after  = cyc;
            done_after = 1'b1;
        end else begin
            cyc_after  = (cyc == 3'd4) ? 3'd0 : cyc + 3'd1;
            done_after = last;
        end
    end

    logic [3:0] h_r, h_f;
    assign h_r = {cyc_after, 1'b0};
    assign h_f = {cyc, 1'b1};

    logic [4:0] want_r, want_f;  // {cmpck, shn, shp, shr, drst}
    always_comb begin
        if (done_after) want_r = PARKED;
        else want_r = {CMPCK_H[h_r], SHN_H[h_r], SHP_H[h_r], SHR_H[h_r], DRST_H[h_r]};
        if (done) want_f = PARKED;
        else want_f = {CMPCK_H[h_f], SHN_H[h_f], SHP_H[h_f], SHR_H[h_f], DRST_H[h_f]};
    end

    logic [4:0] q_r, q_f;  // outputs are q_r ^ q_f
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) q_r <= RESET;
        else           q_r <= want_r ^ q_f;
    end
    always_ff @(negedge clk or negedge rst_sync) begin
        if (!rst_sync) q_f <= 5'b00000;
        else           q_f <= want_f ^ q_r;
    end

    logic [4:0] q;
    assign q       = q_r ^ q_f;
    assign det_rst = q[0] & rst_sync;
    assign sh_r    = q[1];
    assign sh_p    = q[2];
    assign sh_n    = q[3];
    assign cmp_clk = q[4];

endmodule
