`timescale 1ns / 1ps

module tb_reset;

    localparam int PERIOD = 1000;
    localparam int RANDOM_CLOCKS = 20;
    localparam int RESET_CLOCKS = 3;
    localparam int SETTLE_CLOCKS = 8;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic test = 1'bx;
    logic start = 1'bx;
    logic pd_reset_ext = 1'bx;
    logic self_trig = 1'bx;
    logic hit = 1'bx;
    wire  pd_reset, pd_hold, inj_fire, ready, hit_seen;

    int   seed = 20517;
    bit   [4:0] unknown = 5'b00000;     // {pd_reset, pd_hold, inj_fire, ready, hit_seen}
    int   count;

    tm_sequencer dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .test         (test),
        .start        (start),
        .pd_reset_ext (pd_reset_ext),
        .pd_reset     (pd_reset),
        .pd_hold      (pd_hold),
        .inj_fire     (inj_fire),
        .ready        (ready),
        .self_trig    (self_trig),
        .hit          (hit),
        .hit_seen     (hit_seen)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // UNKNOWN INPUTS
        repeat (3) @(posedge clk);

        // RANDOM INPUTS
        // rst_n stays unknown, so the registers are not cleared by chance.
        repeat (RANDOM_CLOCKS) begin
            @(negedge clk);
            test = $random(seed);
            start = $random(seed);
            pd_reset_ext = $random(seed);
            self_trig = $random(seed);
            hit = $random(seed);
        end

        // RESET
        #240;
        rst_n = 1'b0;
        test = 1'b0;
        start = 1'b0;
        pd_reset_ext = 1'b0;
        self_trig = 1'b0;
        hit = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #240 rst_n = 1'b1;

        // CHECK
        // An output counts once if it is X or Z at any falling edge after the release.
        repeat (SETTLE_CLOCKS) begin
            @(negedge clk);
            unknown |= {$isunknown(pd_reset), $isunknown(pd_hold), $isunknown(inj_fire),
                        $isunknown(ready), $isunknown(hit_seen)};
        end
        if (unknown[4]) $display("unknown after reset: pd_reset");
        if (unknown[3]) $display("unknown after reset: pd_hold");
        if (unknown[2]) $display("unknown after reset: inj_fire");
        if (unknown[1]) $display("unknown after reset: ready");
        if (unknown[0]) $display("unknown after reset: hit_seen");
        count = $countones(unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    initial begin
        #(PERIOD * 1000);
        $fatal(1, "tb_reset hung");
    end

endmodule
