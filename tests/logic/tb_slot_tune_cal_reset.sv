`timescale 1ns/1ps
// Reset test of slot_tune_cal: output bits that are X or Z once rst_n has fallen.
//
// Two instances from power-up (every flop unknown), one with man_en low and one with it high: rst_n falls with the
// clock stopped, the clock runs four cycles in reset, rst_n rises and the first calibrates against a comparator that
// answers from a fixed pseudo-random sequence; reset is asserted again mid-calibration between clock edges.
// Every output bit is sampled 1 ns after rst_n falls, and 1 ns and 12.5 ns after each clock edge.
// Prints `unknown_outputs = N` (unknown bits summed over the samples); ends with $fatal when N > 0.

module tb_slot_tune_cal_reset;
    localparam real T = 50.0;

    logic clk = 1'b0;
    logic run_clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    logic [4:0] man_code = 5'd21;
    logic [12:0] outs_a, outs_b;  // {no_tone, done, cmp_clk, sh_n, sh_p, sh_r, det_rst, en, code}
    logic cmp_clk;
    assign cmp_clk = outs_a[10];

    slot_tune_cal dut_a (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .recal(1'b0), .man_en(1'b0), .man_code(man_code),
        .code(outs_a[4:0]), .en(outs_a[5]), .det_rst(outs_a[6]), .sh_r(outs_a[7]), .sh_p(outs_a[8]),
        .sh_n(outs_a[9]), .cmp_clk(outs_a[10]), .done(outs_a[11]), .no_tone(outs_a[12])
    );
    slot_tune_cal dut_b (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .recal(1'b0), .man_en(1'b1), .man_code(man_code),
        .code(outs_b[4:0]), .en(outs_b[5]), .det_rst(outs_b[6]), .sh_r(outs_b[7]), .sh_p(outs_b[8]),
        .sh_n(outs_b[9]), .cmp_clk(outs_b[10]), .done(outs_b[11]), .no_tone(outs_b[12])
    );

    always #(T / 2) if (run_clk) clk = ~clk;

    // comparator: a 7-bit LFSR's bit at each decision
    logic [6:0] lfsr = 7'h5b;
    always @(posedge cmp_clk) begin
        cmp <= lfsr[0];
        lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end

    integer n_unknown = 0, n_samples = 0;
    logic counting = 1'b0;
    task automatic sample(input string when);
        logic [25:0] outs;
        integer i, n;
        outs = {outs_b, outs_a};
        n = 0;
        for (i = 0; i < 26; i = i + 1)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n = n + 1;
        n_samples = n_samples + 1;
        if (n != 0) begin
            if (n_unknown < 20)
                $display("  unknown at t=%0.3f (%s): man_en low %b, high %b", $realtime, when, outs_a, outs_b);
            n_unknown = n_unknown + n;
        end
    endtask

    always @(clk) if (counting) begin
        #1 sample("after an edge");
        #11.5 sample("mid half cycle");
    end

    initial begin
        #10;
        rst_n = 1'b0;
        #1 sample("rst_n fell, clock stopped");
        counting = 1'b1;
        #9.5;
        run_clk = 1'b1;
        repeat (4) @(posedge clk);
        #12.5;
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #7.3;
        rst_n = 1'b0;  // mid-calibration, between edges
        #1 sample("rst_n fell mid-calibration");
        repeat (3) @(posedge clk);
        #31;
        rst_n = 1'b1;
        repeat (45) @(posedge clk);
        #2;
        counting = 1'b0;
        $display("reset test: %0d samples of 2 x 13 outputs", n_samples);
        $display("unknown_outputs = %0d", n_unknown);
        if (n_unknown != 0) $fatal(1, "tb_slot_tune_cal_reset: %0d unknown output bits", n_unknown);
        $finish;
    end
endmodule
