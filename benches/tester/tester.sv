`timescale 1ns / 1ps

// Production tester program for the channel in test mode and self-triggered readout.
module tester #(
    parameter real CALIBRATION_FC = 16.0,   // bench pulse charge
    parameter real INJECTION_FF   = 160.0,
    parameter real VINJ_LO        = 1.0,
    parameter real VINJ_FULL      = 1.1,    // vinj_hi with vinj_select high
    parameter real VINJ_HALF      = 1.05,   // vinj_hi with vinj_select low
    parameter int  PULSE_NS       = 5,
    parameter int  CODE_OFFSET    = 512,
    parameter real TOLERANCE      = 0.15,   // injection against calibration
    parameter int  READINGS       = 8       // test-mode sequences averaged for each injection
) (
    output logic       clk,
    output logic       rst_n,
    output logic       test,
    output logic       start,
    output logic       pd_reset_ext,
    output logic       self_trig,
    output logic       vinj_select,
    output logic       bench_pulse,
    output logic       done,
    input  logic       pd_reset,
    input  logic       pd_hold,
    input  logic       inj_fire,
    input  logic       ready,
    input  logic       hit_seen,
    input  logic [9:0] held_code
);

    localparam int  PERIOD = 1000;
    localparam int  CODE_FULL = 1023;
    localparam real MIN_GAIN_MV_FC = 8.0;
    localparam real MAX_GAIN_MV_FC = 16.0;
    localparam int  BASELINE_BAND_MV = 5;
    localparam int  SEQUENCE_CLOCKS = 60;   // start to ready, 57 clocks in the RTL
    localparam int  RELEASE_CLOCKS = 1;     // start low to ready low, at once in the RTL
    localparam int  EXIT_CLOCKS = 10;       // test low in READY to idle, 5 clocks in the RTL
    localparam int  CLEAR_CLOCKS = 10;      // start to TRACK with hit_seen cleared, 5 clocks in the RTL
    localparam int  ARM_CLOCKS = 25;        // ready to ARMED through RESET and SETTLE, 23 clocks in the RTL
    localparam int  EVENT_CLOCKS = 6;       // event to ready, 3 clocks in the RTL

    int  failures = 0;
    bit  leaving = 1'b0;                    // ready may fall with start high
    bit  running = 1'b0;
    bit  triggered = 1'b0;                  // self-triggered readout, start acknowledges ready
    int  baseline_mv;
    real calibration_mv;
    wire [3:0] outputs = {pd_reset, pd_hold, inj_fire, ready};

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL: %s (at %0t)", message, $time);
    endfunction

    // HANDSHAKE AND SAFETY MONITORS
    always @(posedge start)
        if (triggered ? !ready : ready)
            fail($sformatf("start raised while ready is %s", ready ? "high" : "low"));

    always @(posedge ready)
        if (running && (triggered ? start : !start))
            fail($sformatf("ready rose while start is %s", start ? "high" : "low"));

    always @(negedge ready)
        if (running && (triggered ? !start : start) && !leaving)
            fail($sformatf("ready fell while start is %s", start ? "high" : "low"));

    always @(negedge pd_hold) begin
        #1;
        if (running && !pd_reset)
            fail("pd_hold fell while the detector tracks");
    end

    always @(negedge inj_fire) begin
        #1;
        if (running && !pd_hold && !pd_reset)
            fail("inj_fire fell while the detector tracks");
    end

    always @(negedge clk)
        if (running && $isunknown(outputs))
            fail($sformatf("sequencer outputs unknown (%b)", outputs));

    // STEPS
    // Every step starts and ends 10 ns after a rising clock edge.
    task automatic tick(input int count = 1);
        repeat (count) @(posedge clk);
        #10;
    endtask

    function automatic int held_mv(input string what);
        if (held_code == 0 || held_code == CODE_FULL)
            fail($sformatf("%s: digitiser over range (code %0d)", what, held_code));
        return int'(held_code) - CODE_OFFSET;
    endfunction

    task automatic expect_outputs(input string what, input logic [3:0] pattern);
        if (outputs !== pattern)
            fail($sformatf("%s: pd_reset pd_hold inj_fire ready %b, expected %b",
                           what, outputs, pattern));
    endtask

    task automatic expect_baseline(input string what);
        int reading;
        reading = held_mv(what);
        $display("tester: %s, held %0d mV from vref", what, reading);
        if (reading - baseline_mv > BASELINE_BAND_MV || baseline_mv - reading > BASELINE_BAND_MV)
            fail($sformatf("%s: held %0d mV from vref, baseline %0d mV", what, reading, baseline_mv));
    endtask

    task automatic wait_ready(input logic level, input int limit, output bit seen);
        for (int clocks = 0; clocks < limit && ready !== level; clocks++)
            tick();
        seen = (ready === level);
    endtask

    task automatic set_level(input logic select);
        if (inj_fire)
            fail("vinj_hi changed while inj_fire is high");
        vinj_select = select;
    endtask

    // Run READINGS sequences and judge the mean held value, read half a clock after each
    // rise of ready. The detector holds the baseline's noise with each reading, so one reading
    // alone spreads by about 3 % rms. The last sequence is left in READY with start high.
    task automatic inject(input string what, output bit served);
        real charge_fc, expected_mv, mean_mv;
        int  reading;
        charge_fc = INJECTION_FF * ((vinj_select ? VINJ_FULL : VINJ_HALF) - VINJ_LO);
        expected_mv = calibration_mv * charge_fc / CALIBRATION_FC;
        mean_mv = 0.0;
        for (int index = 0; index < READINGS; index++) begin
            if (index > 0) begin
                tick();
                #240 start = 1'b0;
                wait_ready(1'b0, RELEASE_CLOCKS, served);
                if (!served) begin
                    fail($sformatf("%s: ready stayed high after start fell", what));
                    return;
                end
                tick(2);
            end
            wait_ready(1'b0, RELEASE_CLOCKS, served);
            #240 start = 1'b1;
            tick(CLEAR_CLOCKS);
            if (hit_seen !== 1'b0)
                fail($sformatf("%s, reading %0d: hit_seen %b before the injection", what, index + 1, hit_seen));
            wait_ready(1'b1, SEQUENCE_CLOCKS - CLEAR_CLOCKS, served);
            if (!served) begin
                fail($sformatf("%s: ready never rose after start", what));
                return;
            end
            #490 reading = held_mv(what) - baseline_mv;
            mean_mv += reading / real'(READINGS);
            $display("tester: %s, reading %0d, held %0d mV above the baseline, hit_seen %b",
                     what, index + 1, reading, hit_seen);
            if (hit_seen !== 1'b1)
                fail($sformatf("%s, reading %0d: hit_seen %b at ready", what, index + 1, hit_seen));
        end
        $display("tester: %s, %.1f fC, mean of %0d readings %.1f mV above the baseline, expected %.1f mV",
                 what, charge_fc, READINGS, mean_mv, expected_mv);
        if (mean_mv > expected_mv * (1.0 + TOLERANCE) || mean_mv < expected_mv * (1.0 - TOLERANCE))
            fail($sformatf("%s: mean held %.1f mV above the baseline, expected %.1f mV within %.1f %%",
                           what, mean_mv, expected_mv, TOLERANCE * 100));
        tick();
    endtask

    // From READY with test low or falling: RESET, then every output low.
    task automatic expect_exit(input string what);
        int reset_clocks, quiet_clocks, clocks;
        reset_clocks = 0;
        quiet_clocks = 0;
        for (clocks = 0; clocks < EXIT_CLOCKS && quiet_clocks < 3; clocks++) begin
            tick();
            if (outputs === 4'b1000)
                reset_clocks++;
            else if (outputs === 4'b0000 && reset_clocks > 0)
                quiet_clocks++;
        end
        if (reset_clocks < 2)
            fail($sformatf("%s: %0d clocks of RESET, expected 2", what, reset_clocks));
        if (quiet_clocks < 3)
            expect_outputs($sformatf("%s, %0d clocks after READY", what, clocks), 4'b0000);
        tick(2);
        expect_baseline(what);
    endtask

    // From READY with test low and self_trig high: RESET, then SETTLE up to ARMED, with the
    // detector in reset all along. start falls in RESET, because ARMED waits for it.
    task automatic expect_armed(input string what);
        int reset_mv;
        tick();
        expect_outputs($sformatf("%s, RESET", what), 4'b1000);
        #240 start = 1'b0;
        leaving = 1'b0;
        triggered = 1'b1;
        tick(3);
        reset_mv = held_mv(what);
        $display("tester: %s, held %0d mV from vref in reset", what, reset_mv);
        if (reset_mv > BASELINE_BAND_MV || reset_mv < -BASELINE_BAND_MV)
            fail($sformatf("%s: held %0d mV from vref in reset", what, reset_mv));
        for (int clocks = 4; clocks < ARM_CLOCKS; clocks++) begin
            tick();
            if (outputs !== 4'b1000) begin
                expect_outputs($sformatf("%s, %0d clocks after READY", what, clocks + 1), 4'b1000);
                return;
            end
        end
    endtask

    // One bench pulse in ARMED, read like a calibration pulse. The reader's start ends the event.
    task automatic self_triggered_event(input string what);
        bit  served;
        int  reading;
        #240 bench_pulse = 1'b1;
        #(PULSE_NS) bench_pulse = 1'b0;
        wait_ready(1'b1, EVENT_CLOCKS, served);
        if (!served) begin
            fail($sformatf("%s: ready never rose after the pulse", what));
            return;
        end
        expect_outputs($sformatf("%s, READY", what), 4'b0101);
        #490 reading = held_mv(what) - baseline_mv;
        $display("tester: %s, held %0d mV above the baseline, expected %.1f mV", what, reading, calibration_mv);
        if (reading > calibration_mv * (1.0 + TOLERANCE) || reading < calibration_mv * (1.0 - TOLERANCE))
            fail($sformatf("%s: held %0d mV above the baseline, expected %.1f mV within %.1f %%",
                           what, reading, calibration_mv, TOLERANCE * 100));
        tick();
        #240 start = 1'b1;
        wait_ready(1'b0, RELEASE_CLOCKS, served);
        if (!served)
            fail($sformatf("%s: ready stayed high after start rose", what));
    endtask

    // SEQUENCE
    initial begin
        bit served;
        int peak_mv, reset_mv;

        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        test = 1'b0;
        start = 1'b0;
        pd_reset_ext = 1'b1;
        self_trig = 1'b0;
        vinj_select = 1'b1;
        bench_pulse = 1'b0;
        done = 1'b0;

        // Power-on reset
        tick(2);
        #240 rst_n = 1'b1;
        tick(3);
        running = 1'b1;
        expect_outputs("normal mode, pd_reset_ext high", 4'b1000);

        // Calibration by a bench pulse in normal mode
        #240 pd_reset_ext = 1'b0;
        #1 expect_outputs("normal mode, pd_reset_ext low", 4'b0000);
        tick(3);
        baseline_mv = held_mv("baseline");
        #240 bench_pulse = 1'b1;
        #(PULSE_NS) bench_pulse = 1'b0;
        tick(2);
        peak_mv = held_mv("calibration pulse");
        calibration_mv = peak_mv - baseline_mv;
        $display("tester: baseline %0d mV from vref, %.1f fC pulse %.0f mV above it",
                 baseline_mv, CALIBRATION_FC, calibration_mv);
        if (calibration_mv < MIN_GAIN_MV_FC * CALIBRATION_FC || calibration_mv > MAX_GAIN_MV_FC * CALIBRATION_FC)
            fail($sformatf("calibration pulse: %.0f mV for %.1f fC, outside %.0f to %.0f mV/fC",
                           calibration_mv, CALIBRATION_FC, MIN_GAIN_MV_FC, MAX_GAIN_MV_FC));

        // External reset of 500 ns between clock edges
        #240 pd_reset_ext = 1'b1;
        #1 expect_outputs("pd_reset_ext between edges", 4'b1000);
        #400 reset_mv = held_mv("during pd_reset_ext");
        if (reset_mv > BASELINE_BAND_MV || reset_mv < -BASELINE_BAND_MV)
            fail($sformatf("during pd_reset_ext: held %0d mV from vref", reset_mv));
        #99 pd_reset_ext = 1'b0;
        #1 expect_outputs("after pd_reset_ext", 4'b0000);
        tick(2);
        expect_baseline("after pd_reset_ext");

        // Test mode
        #240 test = 1'b1;
        tick(4);
        expect_outputs("TEST_IDLE", 4'b0000);

        // Two injections of different charge, the second left from READY
        inject("first injection", served);
        if (served) begin
            tick();
            #240 start = 1'b0;
            wait_ready(1'b0, RELEASE_CLOCKS, served);
            if (!served)
                fail("ready stayed high after start fell");
        end
        tick(2);
        set_level(1'b0);
        inject("second injection", served);
        leaving = 1'b1;
        #240 test = 1'b0;
        if (served)
            expect_exit("leaving test mode from READY");
        #240 start = 1'b0;
        leaving = 1'b0;
        tick(2);

        // Leaving test mode from TRACK completes the sequence, then resets. self_trig rises
        // with test low, so SETTLE follows that RESET at once.
        set_level(1'b1);
        #240 test = 1'b1;
        tick(4);
        expect_outputs("TEST_IDLE again", 4'b0000);
        #240 start = 1'b1;
        tick(20);
        expect_outputs("TRACK", 4'b1000);
        leaving = 1'b1;
        #240 test = 1'b0;
        self_trig = 1'b1;
        wait_ready(1'b1, SEQUENCE_CLOCKS, served);
        if (served) begin
            expect_armed("leaving test mode from TRACK");
        end else begin
            fail("leaving test mode from TRACK: ready never rose");
            #240 start = 1'b0;
            leaving = 1'b0;
            triggered = 1'b1;
        end

        // Self-triggered readout of one 16 fC pulse
        self_triggered_event("self-triggered event");
        self_trig = 1'b0;
        tick(2);
        #240 start = 1'b0;
        triggered = 1'b0;
        tick(3);
        expect_outputs("normal mode at the end", 4'b0000);

        $display("failures = %0d", failures);
        done = 1'b1;
        #1 $finish;
    end

endmodule
