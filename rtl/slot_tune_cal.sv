`timescale 1ns/1ps
// Calibration sequencer of slot-tune: a slope-sign bisection over the 5-bit code (architecture, "One comparison").

module slot_tune_cal (
    input  logic       clk,       // 20 MHz
    input  logic       rst_n,     // asynchronous, active low
    input  logic       cmp,       // 1: the swing rose from k to k + 1
    input  logic       recal,     // a pulse of one clock or longer: search again
    input  logic       man_en,    // 1: code = man_code, no search
    input  logic [4:0] man_code,
    output logic [4:0] code,
    output logic       en,        // detector chain on
    output logic       det_rst,
    output logic       sh_r,
    output logic       sh_p,
    output logic       sh_n,
    output logic       cmp_clk,
    output logic       done,
    output logic       no_tone    // the last search saw no tone; code parked at FALLBACK
);

    localparam logic [4:0] START    = 5'd15;  // first k
    localparam logic [4:0] FALLBACK = 5'd15;  // mid-range: no tone
    // EN is low after DONE and in manual mode, so bias_ref's IBD, VBD and VCM are off: the same 3 us that the
    // supply gets before RST_N rises
    localparam int         SETTLE   = 64;

    // ---- synchronizers ----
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

    // same depth as rst_sync's, so a tied man_en takes over at release
    logic       man1, man_s;
    logic [2:0] rec;        // two stages, then the previous level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            man1  <= 1'b0;
            man_s <= 1'b0;
            rec   <= 3'b000;
        end else begin
            man1  <= man_en;
            man_s <= man1;
            rec   <= {rec[1:0], recal};
        end
    end
    logic rec_start;
    assign rec_start = rec[1] & ~rec[2];

    // code is the second stage; clocked in manual mode only
    logic [4:0] mc1;
    logic       clk_mc;
    always_ff @(posedge clk_mc or negedge rst_n) begin
        if (!rst_n) mc1 <= 5'd0;
        else        mc1 <= man_code;
    end

    // ---- sequencer state (rising edge) ----
    typedef enum logic [2:0] {
        SEARCH,  // five comparisons
        CHECK,   // one more comparison: the final code against the far end (no-tone check)
        PARKED,  // done
        WAIT,    // EN back on after a request; the bias settles
        MANUAL
    } mode_t;

    mode_t      mode, mode_n;
    logic [2:0] cyc, cyc_n;       // cycle c spans t = 50c .. 50c + 50 ns of a comparison
    logic [2:0] cnt, cnt_n;       // comparison 0..4; with cyc, the wait's count
    logic [4:0] lo, lo_n;         // [lo, hi] with hi = lo + 2 half - 1
    logic [4:0] code_n;
    logic       done_n, no_tone_n;

    logic [4:0] half;             // 16 >> cnt
    always_comb begin
        case (cnt)
            3'd0:    half = 5'd16;
            3'd1:    half = 5'd8;
            3'd2:    half = 5'd4;
            3'd3:    half = 5'd2;
            default: half = 5'd1;
        endcase
    end

    logic [4:0] k;
    assign k = lo | (half - 5'd1);  // (lo + hi) >> 1

    // the comparison that ends at this edge
    logic [4:0] lo_cmp, k_cmp;
    always_comb begin
        if (cmp) lo_cmp = lo | half;  // rose: keep [k + 1, hi]
        else     lo_cmp = lo;         // fell: keep [lo, k]
        k_cmp = lo_cmp | ((half >> 1) - 5'd1);
    end

    // no-tone check: five equal decisions d end on f = 0 or 31 (lo); the far end ~f reads on the half that a
    // tone makes lose, so a tone decides !d and the offset alone d: d = 0 reads ~f on P, d = 1 on N
    logic       d;
    logic [4:0] far;
    assign d   = lo[4];
    assign far = ~lo;

    always_comb begin
        mode_n     = mode;
        cyc_n      = cyc;
        cnt_n      = cnt;
        lo_n       = lo;
        code_n     = code;
        done_n     = done;
        no_tone_n  = no_tone;
        if (man_s) begin
            mode_n    = MANUAL;
            done_n    = 1'b1;
            no_tone_n = 1'b0;
            if (mode == MANUAL) code_n = mc1;  // mc1 is fresh from the second edge on
        end else if (mode == MANUAL || rec_start) begin  // the reset state, held SETTLE cycles
            mode_n     = WAIT;
            cyc_n      = 3'd0;
            cnt_n      = 3'd0;
            lo_n       = 5'd0;
            code_n     = START;
            done_n     = 1'b0;
            no_tone_n  = 1'b0;
        end else begin
            case (mode)
                WAIT: begin  // {cnt, cyc} counts the wait and wraps to 0 at its last edge, the search's t = 0
                    {cnt_n, cyc_n} = {cnt, cyc} + 6'd1;
                    if ({cnt, cyc} == 6'(SETTLE - 1)) mode_n = SEARCH;
                end
                SEARCH: begin
                    case (cyc)
                        3'd1: begin  // t = 100: read k + 1
                            cyc_n  = 3'd2;
                            code_n = k + 5'd1;
                        end
                        3'd4: begin  // t = 250: latch cmp, next comparison
                            lo_n  = lo_cmp;
                            cyc_n = 3'd0;
                            if (cnt == 3'd4) begin
                                code_n = lo_cmp;
                                // five equal decisions end on 0 or 31, and only they do
                                if (lo_cmp == 5'd0 || lo_cmp == 5'd31) begin
                                    mode_n = CHECK;
                                    code_n = (lo_cmp == 5'd31) ? lo_cmp : ~lo_cmp;  // P's read
                                end
                                else begin
                                    mode_n = PARKED;
                                    done_n = 1'b1;
                                end
                            end else begin
                                code_n = k_cmp;
                                cnt_n  = cnt + 3'd1;
                            end
                        end
                        default: cyc_n = cyc + 3'd1;
                    endcase
                end
                CHECK: begin
                    if (cyc == 3'd1) begin  // t = 100: N's read
                        cyc_n  = 3'd2;
                        code_n = d ? far : lo;
                    end else if (cyc == 3'd3) begin  // t = 200: N holds; back on f
                        cyc_n  = 3'd4;
                        code_n = lo;
                    end else if (cyc == 3'd4) begin
                        if (cmp == d) begin  // the offset, not a tone, decided
                            no_tone_n = 1'b1;
                            code_n    = FALLBACK;
                        end
                        cyc_n  = 3'd0;
                        mode_n = PARKED;
                        done_n = 1'b1;
                    end else cyc_n = cyc + 3'd1;
                end
                default: ;  // PARKED
            endcase
        end
    end

    // everything but cyc moves only at these edges (clock power: 41 fJ a flop a cycle at tt)
    logic seq_en, clk_seq;
    assign seq_en = man_s || rec_start || mode == MANUAL || mode == WAIT ||
                    ((mode == SEARCH || mode == CHECK) && (cyc == 3'd1 || cyc == 3'd4)) ||
                    (mode == CHECK && cyc == 3'd3);

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) cyc <= 3'd0;
        else           cyc <= cyc_n;
    end
    always_ff @(posedge clk_seq or negedge rst_sync) begin
        if (!rst_sync) begin  // the first comparison's first half cycle
            mode     <= SEARCH;
            cnt      <= 3'd0;
            lo       <= 5'd0;
            code     <= START;
            done     <= 1'b0;
            no_tone  <= 1'b0;
        end else begin
            mode     <= mode_n;
            cnt      <= cnt_n;
            lo       <= lo_n;
            code     <= code_n;
            done     <= done_n;
            no_tone  <= no_tone_n;
        end
    end

    // ---- clock gates: the kit's latch gate in the flow ----
`ifdef SYNTHESIS
    OPENROAD_CLKGATE u_cg_seq (.CK(clk), .E(seq_en), .GCK(clk_seq));
    OPENROAD_CLKGATE u_cg_mc  (.CK(clk), .E(man_s),  .GCK(clk_mc));
`else
    logic seq_en_l, man_l;
    always_latch if (!clk) begin  // transparent while the clock is low
        seq_en_l = seq_en;
        man_l    = man_s;
    end
    assign clk_seq = clk & seq_en_l;
    assign clk_mc  = clk & man_l;
`endif

    // ---- dual-edge controls ----
    // Levels in each 25 ns half cycle h = 2 cyc (after a rising edge) or 2 cyc + 1 (after a falling edge):
    //                 h:   0 1 2 3 4 5 6 7 8 9
    //               shr:   1 0 0 0 0 0 0 0 0 0
    //              drst:   0 1 0 0 0 1 0 0 0 0
    //               shp:   0 1 1 1 0 0 0 0 0 0
    //               shn:   0 0 0 0 0 1 1 1 0 0
    //             cmpck:   0 0 0 0 0 0 0 0 0 1
    localparam logic [9:0] SHR_H    = 10'b00_0000_0001;  // bit h
    localparam logic [9:0] DRST_H   = 10'b00_0010_0010;
    localparam logic [9:0] SHP_H    = 10'b00_0000_1110;
    localparam logic [9:0] SHN_H    = 10'b00_1110_0000;
    localparam logic [9:0] CMPCK_H  = 10'b10_0000_0000;
    localparam logic [4:0] PARK     = 5'b00011;  // {cmpck, shn, shp, shr, drst}
    localparam logic [4:0] RESET    = 5'b00010;  // h = 0: sh_r high, the detector acquiring

    function automatic logic [4:0] levels(input mode_t m, input logic [3:0] h);
        case (m)
            SEARCH, CHECK: levels = {CMPCK_H[h], SHN_H[h], SHP_H[h], SHR_H[h], DRST_H[h]};
            WAIT:          levels = RESET;
            default:       levels = PARK;
        endcase
    endfunction

    logic [4:0] want_r, want_f;  // {cmpck, shn, shp, shr, drst}
    assign want_r = levels(mode_n, {cyc_n, 1'b0});          // after this rising edge
    assign want_f = man_s ? PARK : levels(mode, {cyc, 1'b1});  // after this falling edge

    // each output is q_r ^ q_f: one of the two changes at each edge, so it moves at most once and cannot glitch
    logic [4:0] q_r, q_f;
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
    // rst_sync falls before the flops it resets, and rises at an edge where det_rst stays low
    assign det_rst = q[0] & rst_sync;
    assign sh_r    = q[1];
    assign sh_p    = q[2];
    assign sh_n    = q[3];
    assign cmp_clk = q[4];
    assign en      = ~done;

endmodule
