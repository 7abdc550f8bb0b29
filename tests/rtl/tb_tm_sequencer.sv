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

    localparam logic [19:0] UNUSED_CODES = {4'b1000, 4'b1010, 4'b1101, 4'b1110, 4'b1111};
    localparam int          UNUSED_COUNT = 5;

    localparam int SETTLE_CLOCKS = 20;
    localparam int HIT_WIDTH = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic start = 1'b0;
    logic pd_reset_ext = 1'b0;
    logic self_trig = 1'b0;
    logic hit = 1'b0;
    wire  pd_reset, pd_hold, inj_fire, ready, hit_seen;
    wire  [3:0] outputs = {pd_reset, inj_fire, pd_hold, ready};

    int   failures = 0;
    bit   checking = 1'b0;
    bit   served = 1'b0;
    bit   reset_must_stay = 1'b0;
    bit   release_must_stay = 1'b0;
    bit   tester_waits = 1'b1;      // start rises only while ready is low
    bit   self_reader = 1'b0;       // start acknowledges ready
    bit   clock_running = 1'b1;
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
        .ready        (ready),
        .self_trig    (self_trig),
        .hit          (hit),
        .hit_seen     (hit_seen)
    );

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL: %s (at %0t)", message, $time);
    endfunction

    // CONTINUOUS CHECKS
    always @(negedge clk) begin
        if (checking && $isunknown(outputs))
            fail($sformatf("outputs unknown (%b)", outputs));
        if (checking && $isunknown(hit_seen))
            fail("hit_seen unknown");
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

    always @(posedge pd_reset) begin
        if (release_must_stay)
            fail("pd_reset rose while the detector keeps an event");
    end

    // ready may rise only after inj_fire has fired for the latest start
    always @(posedge start) begin
        served = 1'b0;
        #1;
        if (checking && tester_waits && !self_reader && ready)
            fail("ready still high at a new start");
    end

    always @(posedge inj_fire) served = 1'b1;

    // In self-triggered readout an event is served once the detector is released
    always @(negedge pd_reset)
        if (self_reader)
            served = 1'b1;

    always @(posedge ready) begin
        if (checking && !served)
            fail(self_reader ? "ready rose again without a new event" :
                               "ready rose for a start that was not served");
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
        self_trig = 1'b0;
        hit = 1'b0;
        self_reader = 1'b0;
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

    // SELF-TRIGGERED READOUT
    // Waits for one bit of the outputs pattern to reach a level, within a time limit.
    // The outer fork keeps disable fork away from hit pulses still running.
    task automatic wait_level(input int bit_index, input logic level, input int limit, output bit came);
        came = 1'b0;
        fork
            begin
                fork
                    begin
                        wait (outputs[bit_index] === level);
                        came = 1'b1;
                    end
                    #(limit);
                join_any
                disable fork;
            end
        join
    endtask

    task automatic pulse_hit(input int width);
        fork
            begin
                hit = 1'b1;
                #(width) hit = 1'b0;
            end
        join_none
    endtask

    // From IDLE: two synchroniser flops, RESET and SETTLE, then the first clock of ARMED
    task automatic enter_self;
        served = 1'b0;
        self_reader = 1'b1;
        #240 self_trig = 1'b1;
        tick();
        expect_outputs("self_trig through its synchroniser", QUIET, 2);
        expect_outputs("RESET and SETTLE on entry", RESETTING, 2 + SETTLE_CLOCKS);
        check_outputs("first clock of ARMED", RESETTING);
    endtask

    // A hit `delay` ns after an edge in ARMED releases the detector at once. pd_hold
    // follows two to three clocks later and ready one clock after it. Ends at the
    // first step of READY.
    task automatic self_event(input string name, input int delay, input int width = HIT_WIDTH);
        realtime rose;
        bit came;
        @(posedge clk);
        #(delay);
        if (pd_reset !== 1'b1)
            fail($sformatf("%s: detector not in reset before the hit", name));
        pulse_hit(width);
        rose = $realtime;
        #2;
        if (pd_reset !== 1'b0)
            fail($sformatf("%s: pd_reset still high 2 ns after hit", name));
        release_must_stay = 1'b1;
        wait_level(1, 1'b1, 4 * PERIOD, came);
        if (!came || $realtime - rose < 2 * PERIOD || $realtime - rose > 3 * PERIOD)
            fail($sformatf("%s: pd_hold %0t after hit", name, $realtime - rose));
        #10;
        expect_outputs($sformatf("%s: HOLD", name), HELD, 1);
        check_outputs($sformatf("%s: READY", name), SERVED);
    endtask

    // The reader raises start `delay` ns after an edge: ready falls within RELEASE_LIMIT
    // and stays low, and RESET follows on the third edge. With `again`, start falls and
    // rises once more before the state machine sees it. Ends at the first step of RESET.
    task automatic acknowledge(input string name, input int delay, input bit again = 1'b0);
        realtime rose;
        bit came;
        expect_outputs($sformatf("%s: READY until start", name), SERVED, 3);
        @(posedge clk);
        #(delay) start = 1'b1;
        rose = $realtime;
        wait_level(0, 1'b0, 3 * PERIOD, came);
        if (!came || $realtime - rose > RELEASE_LIMIT)
            fail($sformatf("%s: ready released %0t after start rose %0d ns after an edge",
                           name, $realtime - rose, delay));
        if (again) begin
            #50 start = 1'b0;
            #50 start = 1'b1;
        end
        release_must_stay = 1'b0;
        tick();
        expect_outputs($sformatf("%s: held after start", name), HELD, 2);
        check_outputs($sformatf("%s: RESET", name), RESETTING);
        reset_must_stay = 1'b1;
    endtask

    // From the first step of RESET with start high: start falls in clock `start_clocks`,
    // and a hit in every clock before ARMED (RESET, SETTLE, SETTLE held by start) is
    // neither latched nor seen at pd_reset. ARMED begins after SETTLE, or on the third
    // edge after start fell. The last hit rises in the clock before ARMED and is still
    // high when ARMED begins. Ends at the third step of ARMED.
    task automatic rearm(input string name, input int start_clocks);
        int armed;
        armed = (start_clocks + 3 > 2 + SETTLE_CLOCKS) ? start_clocks + 3 : 2 + SETTLE_CLOCKS;
        for (int index = 0; index < armed; index++) begin
            check_outputs($sformatf("%s: clock %0d of RESET and SETTLE", name, index), RESETTING);
            #290 pulse_hit(50);
            #200;
            if (index == start_clocks)
                start = 1'b0;
            if (index == armed - 1) begin
                #400 pulse_hit(200);
            end
            tick();
        end
        expect_outputs($sformatf("%s: ARMED with no event", name), RESETTING, 3);
        reset_must_stay = 1'b0;
        if (hit_seen !== 1'b0)
            fail($sformatf("%s: hit_seen set in self-triggered readout", name));
    endtask

    // Drop self_trig so that the state machine sees it in one state, and check the exit
    // as clocks after the drop: two clocks of RESET, then normal mode.
    task automatic leave_self(input string from, input int drop_after, input int hit_after,
                              input int reset_tick, input int ready_clocks);
        int served_clocks, held_clocks;
        reset_dut();
        served = 1'b0;
        self_reader = 1'b1;
        #240 self_trig = 1'b1;
        fork
            if (hit_after >= 0) begin
                repeat (hit_after) @(posedge clk);
                #100 pulse_hit(HIT_WIDTH);
            end
            begin
                repeat (drop_after) @(posedge clk);
                #250 self_trig = 1'b0;
            end
        join

        served_clocks = 0;
        held_clocks = 0;
        for (int index = 1; index <= 40; index++) begin
            tick();
            trace[index] = outputs;
            served_clocks += ready;
            held_clocks += pd_hold;
        end

        if (served_clocks != ready_clocks)
            fail($sformatf("self_trig dropped in %s: ready high for %0d clocks, expected %0d",
                           from, served_clocks, ready_clocks));
        if (ready_clocks == 0 && held_clocks != 0)
            fail($sformatf("self_trig dropped in %s: pd_hold high for %0d clocks", from, held_clocks));
        if ((reset_tick > 1 && trace[reset_tick - 1] === RESETTING && ready_clocks != 0) ||
            trace[reset_tick] !== RESETTING || trace[reset_tick + 1] !== RESETTING)
            fail($sformatf("self_trig dropped in %s: no 2-clock RESET starting %0d clocks after the drop",
                           from, reset_tick));
        for (int index = reset_tick + 2; index <= 40; index++)
            if (trace[index] !== QUIET) begin
                fail($sformatf("self_trig dropped in %s: outputs %b %0d clocks after the drop",
                               from, trace[index], index));
                break;
            end
        if (hit_seen !== 1'b0)
            fail($sformatf("self_trig dropped in %s: hit_seen set", from));

        self_reader = 1'b0;
        pulse_external_reset(1'b1);
    endtask

    // TEST-MODE DISCRIMINATOR CHECK
    // One test-mode sequence with a hit `delay` ns after edge `clock`, counted from the
    // edge before start rose (RESET on edges 3 and 4, FIRE on edge 55, READY on edge 58).
    // hit_seen must be clear in RESET and read `seen` in READY and DONE, whatever
    // further hits come in READY and DONE.
    task automatic sequence_with_hit(input string name, input int clock, input int delay,
                                     input logic [3:0] earlier, input logic seen);
        fork
            begin
                raise_start(1'b1);
                expect_sequence(earlier);
            end
            begin
                repeat (clock) @(posedge clk);
                #(delay) pulse_hit(50);
            end
            begin
                repeat (3) @(posedge clk);
                #10;
                if (hit_seen !== 1'b0)
                    fail($sformatf("%s: hit_seen not cleared in RESET", name));
            end
        join
        if (hit_seen !== seen)
            fail($sformatf("%s: hit_seen %b in READY, expected %b", name, hit_seen, seen));
        #290 pulse_hit(50);
        tick();
        release_start();
        #290 pulse_hit(50);
        tick();
        if (hit_seen !== seen)
            fail($sformatf("%s: hit_seen %b in DONE, expected %b", name, hit_seen, seen));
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
        for (int index = 0; index < UNUSED_COUNT; index++) begin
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

        // Discriminator check in test mode: a hit counts only from FIRE to READY
        reset_dut();
        enter_test();
        #290 pulse_hit(50);
        tick();
        sequence_with_hit("hit in TRACK", 30, 500, QUIET, 1'b0);
        sequence_with_hit("hit late in the last clock of TRACK", 54, 900, HELD, 1'b0);
        sequence_with_hit("hit in FIRE", 55, 100, HELD, 1'b1);
        sequence_with_hit("hit in WAIT", 56, 500, HELD, 1'b1);
        sequence_with_hit("hit late in HOLD", 57, 900, HELD, 1'b1);

        // hit_seen also clears in the RESET that leaves test mode
        #240 test = 1'b0;
        tick(2);
        if (hit_seen !== 1'b1)
            fail("hit_seen cleared before RESET");
        tick();
        expect_outputs("RESET out of test mode", RESETTING, 2);
        if (hit_seen !== 1'b0)
            fail("hit_seen not cleared in the RESET out of test mode");
        pulse_external_reset(1'b1);

        // SELF-TRIGGERED READOUT
        // The detector sits in reset in ARMED, whatever pd_reset_ext does
        reset_dut();
        enter_self();
        reset_must_stay = 1'b1;
        pd_reset_ext = 1'b1;
        expect_outputs("ARMED with pd_reset_ext high", RESETTING, 5);
        pd_reset_ext = 1'b0;
        expect_outputs("ARMED with no event", RESETTING, 5);
        reset_must_stay = 1'b0;

        // An event, with pd_reset_ext raised while the detector keeps it
        fork
            self_event("first event", 300);
            begin
                #1500 pd_reset_ext = 1'b1;
                #2000 pd_reset_ext = 1'b0;
            end
        join
        acknowledge("first event", 500);
        rearm("first event", 3);

        // Release of ready at the worst phases of start, with start held for 0 to 30
        // clocks after RESET, the longest past the end of SETTLE
        for (int index = 0; index < 4; index++) begin
            self_event($sformatf("event %0d", index), 100 + 250 * index);
            acknowledge($sformatf("start %0d ns after an edge", RELEASE_PHASES[10 * index +: 10]),
                        RELEASE_PHASES[10 * index +: 10]);
            rearm($sformatf("start held %0d clocks", 10 * index), 10 * index);
        end

        // start falls and rises again before the state machine has left READY
        self_event("event before a second start", 400);
        acknowledge("start toggled twice", 300, 1'b1);
        rearm("start toggled twice", 4);

        // Two hits within one clock: the first one counts
        fork
            self_event("two hits within one clock", 100, 50);
            begin
                @(posedge clk);
                #400 pulse_hit(100);
            end
        join
        acknowledge("two hits within one clock", 500);
        rearm("two hits within one clock", 2);

        // Comparator chatter while the event is kept, through the synchroniser, HOLD and READY
        fork
            self_event("chatter", 200, 20);
            begin
                @(posedge clk);
                #240;
                repeat (90) begin
                    pulse_hit(20);
                    #40;
                end
            end
        join
        fork
            acknowledge("chatter", 700);
            begin
                #300;
                repeat (20) begin
                    pulse_hit(20);
                    #40;
                end
            end
        join
        rearm("chatter", 5);

        // The detector is released by hit with the clock stopped
        @(negedge clk);
        clock_running = 1'b0;
        #200;
        check_outputs("ARMED with the clock stopped", RESETTING);
        pulse_hit(HIT_WIDTH);
        #3;
        if (pd_reset !== 1'b0)
            fail("pd_reset still high 3 ns after hit with the clock stopped");
        release_must_stay = 1'b1;
        #(3 * PERIOD) clock_running = 1'b1;
        tick(2);
        check_outputs("event held with the clock stopped: tracking", QUIET);
        tick();
        expect_outputs("event held with the clock stopped: HOLD", HELD, 1);
        check_outputs("event held with the clock stopped: READY", SERVED);
        acknowledge("event held with the clock stopped", 200);
        rearm("event held with the clock stopped", 1);

        // test raised in ARMED with no event passes RESET into test mode
        #240 test = 1'b1;
        tick();
        expect_outputs("ARMED until test passes its synchroniser", RESETTING, 2);
        expect_outputs("RESET after test raised in ARMED", RESETTING, 2);
        expect_outputs("TEST_IDLE after ARMED", QUIET, 3);
        self_reader = 1'b0;
        raise_start(1'b1);
        expect_sequence(QUIET);
        release_start();

        // test dropped with self_trig high passes RESET into SETTLE and ARMED
        self_trig = 1'b1;
        tick(3);
        #240 test = 1'b0;
        served = 1'b0;
        self_reader = 1'b1;
        tick();
        expect_outputs("DONE until test passes its synchroniser", HELD, 2);
        expect_outputs("RESET and SETTLE out of test mode", RESETTING, 2 + SETTLE_CLOCKS);
        check_outputs("ARMED out of test mode", RESETTING);
        self_event("event after test mode", 600);

        // test raised in READY passes RESET into test mode
        release_must_stay = 1'b0;
        #240 test = 1'b1;
        tick();
        expect_outputs("READY until test passes its synchroniser", SERVED, 2);
        expect_outputs("RESET after test raised in READY", RESETTING, 2);
        expect_outputs("TEST_IDLE after READY", QUIET, 3);
        self_reader = 1'b0;

        // self_trig dropped in every state
        leave_self("RESET", 2, -1, 1, 0);
        leave_self("SETTLE", 10, -1, 15, 0);
        leave_self("ARMED", 30, -1, 3, 0);
        leave_self("ARMED with an event kept", 30, 30, 3, 0);
        leave_self("HOLD", 31, 30, 4, 1);
        leave_self("READY", 34, 30, 3, 2);

        // Asynchronous reset while an event is kept gives normal mode at once
        reset_dut();
        enter_self();
        self_event("event before rst_n", 500);
        release_must_stay = 1'b0;
        #240 rst_n = 1'b0;
        #1;
        check_outputs("rst_n while an event is kept", QUIET);
        pulse_hit(HIT_WIDTH);
        #200;
        check_outputs("hit while rst_n is low", QUIET);
        self_trig = 1'b0;
        self_reader = 1'b0;
        tick(2);
        #240 rst_n = 1'b1;
        tick(3);
        pulse_external_reset(1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 40000);
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $fatal(1, "tm_sequencer testbench hung");
    end

endmodule
