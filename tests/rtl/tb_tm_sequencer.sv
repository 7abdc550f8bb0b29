`timescale 1ns / 1ps

module tb_tm_sequencer;

    localparam int PERIOD = 1000;

    // Output patterns as {pd_reset, inj_fire, pd_hold, ready}
    localparam logic [3:0] QUIET     = 4'b0000;
    localparam logic [3:0] RESETTING = 4'b1000;
    localparam logic [3:0] FIRING    = 4'b0100;
    localparam logic [3:0] HOLDING   = 4'b0110;
    localparam logic [3:0] SERVED    = 4'b0011;
    localparam logic [3:0] HELD      = 4'b0010;

    localparam logic [39:0] RELEASE_PHASES = {10'd1, 10'd2, 10'd500, 10'd999};  // ns after a rising edge

    localparam logic [27:0] UNUSED_CODES = {4'b1000, 4'b1001, 4'b1010, 4'b1011,
                                            4'b1101, 4'b1110, 4'b1111};

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic start = 1'b0;
    logic pd_reset_ext = 1'b0;
    wire  pd_reset, pd_hold, inj_fire, ready;
    wire  [3:0] outputs = {pd_reset, inj_fire, pd_hold, ready};

    int   failures = 0;
    bit   checking = 1'b0;
    bit   served = 1'b0;
    bit   reset_must_stay = 1'b0;
    bit   tester_waits = 1'b1;      // start rises only while ready is low
    logic [3:0] trace [1:80];

    tm_sequencer dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .test         (test),
        .start        (start),
        .pd_reset_ext (pd_reset_ext),
        .pd_reset     (pd_reset),
        .pd_hold      (pd_hold),
        .inj_fire     (inj_fire),
        .ready        (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL: %s (at %0t)", message, $time);
    endfunction

    // CONTINUOUS CHECKS
    always @(negedge clk) begin
        if (checking && $isunknown(outputs))
            fail($sformatf("outputs unknown (%b)", outputs));
        if (checking && rst_n) begin
            if (ready && outputs !== SERVED)
                fail($sformatf("ready without a held value (%b)", outputs));
            if (pd_reset && (inj_fire || pd_hold))
                fail($sformatf("pd_reset together with inj_fire or pd_hold (%b)", outputs));
        end
    end

    always @(negedge pd_hold) begin
        if (checking && rst_n) begin
            #1;
            if (!pd_reset)
                fail("pd_hold released while pd_reset is low");
        end
    end

    always @(negedge inj_fire) begin
        if (checking && rst_n) begin
            #1;
            if (!pd_hold && !pd_reset)
                fail("inj_fire released while the detector tracks");
        end
    end

    always @(negedge pd_reset) begin
        if (reset_must_stay)
            fail("pd_reset glitched low");
    end

    // ready may rise only after inj_fire has fired for the latest start
    always @(posedge start) begin
        served = 1'b0;
        #1;
        if (checking && tester_waits && ready)
            fail("ready still high at a new start");
    end

    always @(posedge inj_fire) served = 1'b1;

    always @(posedge ready) begin
        if (checking && !served)
            fail("ready rose for a start that was not served");
    end

    // STEPS
    // Every step starts and ends 10 ns after a rising clock edge.
    task automatic tick(input int count = 1);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic check_outputs(input string phase, input logic [3:0] pattern);
        if (outputs !== pattern)
            fail($sformatf("%s: outputs %b, expected %b", phase, outputs, pattern));
    endtask

    task automatic expect_outputs(input string phase, input logic [3:0] pattern, input int count);
        bit reported;
        reported = 1'b0;
        for (int index = 1; index <= count; index++) begin
            if (outputs !== pattern && !reported) begin
                fail($sformatf("%s, clock %0d of %0d: outputs %b, expected %b",
                               phase, index, count, outputs, pattern));
                reported = 1'b1;
            end
            tick();
        end
    endtask

    task automatic reset_dut;
        #240;
        rst_n = 1'b0;
        test = 1'b0;
        start = 1'b0;
        pd_reset_ext = 1'b0;
        #1;
        check_outputs("in reset", QUIET);
        tick(2);
        #240 rst_n = 1'b1;
        tick(3);
    endtask

    // A 500 ns pulse between edges, then one across an edge
    task automatic pulse_external_reset(input logic follows);
        #240 pd_reset_ext = 1'b1;
        #1;
        check_outputs("pd_reset_ext rise", {follows, 3'b000});
        #499 pd_reset_ext = 1'b0;
        #1;
        check_outputs("pd_reset_ext fall", QUIET);
        #1 pd_reset_ext = 1'b1;
        #1;
        check_outputs("pd_reset_ext rise before an edge", {follows, 3'b000});
        #499 pd_reset_ext = 1'b0;
        #1;
        check_outputs("pd_reset_ext fall after an edge", QUIET);
        tick();
    endtask

    task automatic enter_test;
        #240 test = 1'b1;
        tick(3);
    endtask

    task automatic raise_start(input bit long_pulse);
        #240 start = 1'b1;
        if (!long_pulse)
            #500 start = 1'b0;
    endtask

    // From the first RESET clock to the first READY clock
    task automatic expect_run;
        expect_outputs("RESET", RESETTING, 2);
        expect_outputs("TRACK in reset", RESETTING, 49);
        expect_outputs("TRACK, last clock", QUIET, 1);
        expect_outputs("FIRE and WAIT", FIRING, 2);
        expect_outputs("HOLD", HOLDING, 1);
        check_outputs("READY", SERVED);
    endtask

    // start passes two flops, so RESET begins on the third edge
    task automatic expect_sequence(input logic [3:0] earlier);
        tick();
        expect_outputs("before RESET", earlier, 2);
        expect_run();
    endtask

    task automatic release_start;
        expect_outputs("READY while start is high", SERVED, 10);
        #240 start = 1'b0;
        #1 check_outputs("READY released by the fall of start", HELD);
        tick();
        expect_outputs("READY and DONE after start fell", HELD, 7);
    endtask

    // The fall of start at a given delay after a rising clock edge must drop ready within
    // RELEASE_LIMIT, whatever the phase, and ready must stay low until the next start.
    localparam int RELEASE_LIMIT = 50;

    task automatic release_at_phase(input int delay);
        realtime fell;
        expect_outputs("READY while start is high", SERVED, 3);
        @(posedge clk);
        #(delay) start = 1'b0;
        fell = $realtime;
        wait (!ready || $realtime - fell > 3 * PERIOD);
        if (ready || $realtime - fell > RELEASE_LIMIT)
            fail($sformatf("ready released %0t after start fell %0d ns after an edge",
                           $realtime - fell, delay));
        tick();
        expect_outputs("DONE after a release at any phase", HELD, 5);
    endtask

    // Drop test so that the state machine sees it in one state and check
    // the exit timing as clocks after the drop.
    task automatic leave_test(input string from, input int drop_after, input int reset_tick,
                              input bit fires, input int ready_clocks);
        int fire_clocks, served_clocks;
        reset_dut();
        enter_test();
        if (from == "TEST_IDLE") begin
            #240 test = 1'b0;
        end else if (from == "DONE") begin
            raise_start(1'b1);
            expect_sequence(QUIET);
            release_start();
            #240 test = 1'b0;
        end else begin
            raise_start(1'b1);
            repeat (drop_after) @(posedge clk);
            #250 test = 1'b0;
        end

        fire_clocks = 0;
        served_clocks = 0;
        for (int index = 1; index <= 80; index++) begin
            tick();
            trace[index] = outputs;
            fire_clocks += inj_fire;
            served_clocks += ready;
        end

        if ((fire_clocks != 0) != fires)
            fail($sformatf("exit from %s: inj_fire high for %0d clocks", from, fire_clocks));
        if (served_clocks != ready_clocks)
            fail($sformatf("exit from %s: ready high for %0d clocks, expected %0d",
                           from, served_clocks, ready_clocks));
        if (trace[reset_tick - 1] === RESETTING || trace[reset_tick] !== RESETTING ||
            trace[reset_tick + 1] !== RESETTING)
            fail($sformatf("exit from %s: no 2-clock RESET starting %0d clocks after the drop",
                           from, reset_tick));
        for (int index = reset_tick + 2; index <= 80; index++)
            if (trace[index] !== QUIET) begin
                fail($sformatf("exit from %s: outputs %b %0d clocks after the drop",
                               from, trace[index], index));
                break;
            end

        pulse_external_reset(1'b1);
        #240 start = 1'b0;
        tick();
    endtask

    // Change test a few ns before or after an edge, the outputs then follow on the third edge
    task automatic test_near_edge(input logic value, input int offset,
                                  input logic [3:0] earlier, input logic [3:0] later);
        #(PERIOD - 10 + offset) test = value;
        tick();
        expect_outputs($sformatf("test=%b at %0d ns from an edge", value, offset), earlier, 2);
        check_outputs($sformatf("test=%b at %0d ns from an edge", value, offset), later);
    endtask

    task automatic reset_during_sequence(input int clocks_into_sequence);
        reset_dut();
        enter_test();
        raise_start(1'b1);
        repeat (clocks_into_sequence) @(posedge clk);
        #300 pd_reset_ext = 1'b1;
        #100 rst_n = 1'b0;
        #1;
        check_outputs($sformatf("rst_n %0d clocks into a sequence", clocks_into_sequence), RESETTING);
        #100 pd_reset_ext = 1'b0;
        #1;
        check_outputs($sformatf("rst_n %0d clocks into a sequence", clocks_into_sequence), QUIET);
        test = 1'b0;
        start = 1'b0;
        tick(2);
        #240 rst_n = 1'b1;
        tick(3);
        pulse_external_reset(1'b1);
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-on reset
        #100 rst_n = 1'b0;
        #1 checking = 1'b1;
        check_outputs("power-on reset", QUIET);
        tick(2);
        #240 rst_n = 1'b1;
        tick(3);

        // Normal mode
        pulse_external_reset(1'b1);
        expect_outputs("normal IDLE", QUIET, 5);

        // Reset release passes two flops and test two more
        #240;
        rst_n = 1'b0;
        test = 1'b1;
        pd_reset_ext = 1'b1;
        tick(2);
        #240 rst_n = 1'b1;
        tick();
        expect_outputs("release of rst_n", RESETTING, 4);
        check_outputs("TEST_IDLE after the release of rst_n", QUIET);
        pd_reset_ext = 1'b0;
        pulse_external_reset(1'b0);

        // Short start between edges
        raise_start(1'b0);
        expect_sequence(QUIET);
        tick();
        expect_outputs("DONE after a short start", HELD, 30);

        // Repeated four-phase starts, the second with pd_reset_ext ignored
        raise_start(1'b1);
        expect_sequence(HELD);
        release_start();
        pd_reset_ext = 1'b1;
        raise_start(1'b1);
        expect_sequence(HELD);
        release_start();
        pd_reset_ext = 1'b0;
        raise_start(1'b0);
        expect_sequence(HELD);
        tick();
        expect_outputs("DONE after a short start", HELD, 10);

        // start low and high again within READY is served once more
        raise_start(1'b1);
        expect_sequence(HELD);
        expect_outputs("READY while start is high", SERVED, 3);
        tester_waits = 1'b0;
        #240 start = 1'b0;
        #300 start = 1'b1;
        tick();
        tester_waits = 1'b1;
        expect_outputs("READY and DONE before the new request", HELD, 3);
        expect_run();
        release_start();

        // Release of ready at the worst phases of start
        for (int index = 0; index < 4; index++) begin
            raise_start(1'b1);
            expect_sequence(HELD);
            release_at_phase(RELEASE_PHASES[10 * index +: 10]);
        end

        // test glitch across an edge during TRACK is ignored
        fork
            begin
                raise_start(1'b1);
                expect_sequence(HELD);
            end
            begin
                repeat (20) @(posedge clk);
                #(PERIOD - 3) test = 1'b0;
                #6 test = 1'b1;
            end
        join
        release_start();

        // test glitch across an edge in DONE passes RESET back to TEST_IDLE
        #(PERIOD - 13) test = 1'b0;
        #6 test = 1'b1;
        tick();
        expect_outputs("DONE before the test glitch acts", HELD, 1);
        expect_outputs("RESET after a test glitch", RESETTING, 2);
        expect_outputs("TEST_IDLE after a test glitch", QUIET, 60);
        pulse_external_reset(1'b0);

        // test close to clock edges, with pd_reset_ext high to show the mode
        reset_dut();
        pd_reset_ext = 1'b1;
        tick();
        test_near_edge(1'b1, -3, RESETTING, QUIET);
        tick(2);
        reset_must_stay = 1'b1;
        test_near_edge(1'b0, 3, QUIET, RESETTING);
        expect_outputs("RESET into IDLE with pd_reset_ext high", RESETTING, 6);
        reset_must_stay = 1'b0;
        test_near_edge(1'b1, 3, RESETTING, QUIET);
        tick(2);
        test_near_edge(1'b0, -3, QUIET, RESETTING);
        tick(4);
        pd_reset_ext = 1'b0;
        tick();

        // Leave test mode from every state
        leave_test("TEST_IDLE", 0, 3, 1'b0, 0);
        leave_test("RESET", 1, 2, 1'b0, 0);
        leave_test("TRACK", 28, 31, 1'b1, 1);
        leave_test("FIRE", 53, 6, 1'b1, 1);
        leave_test("WAIT", 54, 5, 1'b1, 1);
        leave_test("HOLD", 55, 4, 1'b1, 1);
        leave_test("READY", 56, 3, 1'b1, 1);
        leave_test("DONE", 0, 3, 1'b0, 0);

        // Unused state codes fall into RESET
        reset_dut();
        enter_test();
        for (int index = 0; index < 7; index++) begin
            #240 dut.state = UNUSED_CODES[4 * index +: 4];
            tick();
            expect_outputs($sformatf("RESET from code %b", UNUSED_CODES[4 * index +: 4]), RESETTING, 2);
            expect_outputs($sformatf("TEST_IDLE after code %b", UNUSED_CODES[4 * index +: 4]), QUIET, 2);
        end
        raise_start(1'b0);
        expect_sequence(QUIET);

        // Asynchronous reset in the middle of a sequence
        reset_during_sequence(30);
        reset_during_sequence(57);
        reset_during_sequence(60);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $fatal(1, "tm_sequencer testbench hung");
    end

endmodule
