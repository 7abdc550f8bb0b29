`timescale 1ns / 1ps

// Behavioural channel that lets the tester program run without ngspice.
module tester_harness #(
    parameter real GAIN_MV_FC  = 10.6,
    parameter real BASELINE_MV = 2.0,
    parameter real VINJ_FULL   = 1.1,       // levels that the channel sees
    parameter real VINJ_HALF   = 1.05,
    parameter real TESTER_FULL = 1.1,       // levels that the tester expects
    parameter real TESTER_HALF = 1.05,
    parameter real TOLERANCE   = 0.15,
    parameter int  READINGS    = 2,
    parameter real WOBBLE_MV   = 0.0,       // added to odd injections, taken from even ones
    parameter real THRESHOLD_MV = 50.0,     // vth above vref, below 0 for a hit stuck high
    parameter int  TRIP_NS     = 50,        // pulse to hit, after SETTLE_NS the peak is missed
    parameter int  LIMIT_US    = 400 + 140 * (READINGS - 1)
);

    localparam real CALIBRATION_FC = 16.0;
    localparam real INJECTION_FF = 160.0;
    localparam real VINJ_LO = 1.0;
    localparam int  SETTLE_NS = 100;
    localparam int  PULSE_END_NS = 500;

    wire [9:0] held_code;
    wire       pd_reset, pd_hold, inj_fire, vinj_select, bench_pulse, done, self_trig, hit_seen;
    real       held = 0.0;                  // mV from vref
    real       shaper = 0.0;                // mV from vref
    logic      hit;
    int        injections = 0;

    tester_top #(
        .CALIBRATION_FC (CALIBRATION_FC),
        .INJECTION_FF   (INJECTION_FF),
        .VINJ_LO        (VINJ_LO),
        .VINJ_FULL      (TESTER_FULL),
        .VINJ_HALF      (TESTER_HALF),
        .TOLERANCE      (TOLERANCE),
        .READINGS       (READINGS)
    ) dut (
        .held_code   (held_code),
        .hit         (hit),
        .pd_reset    (pd_reset),
        .pd_hold     (pd_hold),
        .inj_fire    (inj_fire),
        .vinj_select (vinj_select),
        .bench_pulse (bench_pulse),
        .done        (done),
        .self_trig   (self_trig),
        .hit_seen    (hit_seen)
    );

    // DETECTOR
    task automatic deposit(input real charge_fc);
        if (pd_reset !== 1'b0 || pd_hold !== 1'b0)
            return;
        if (held < BASELINE_MV + GAIN_MV_FC * charge_fc)
            held = BASELINE_MV + GAIN_MV_FC * charge_fc;
    endtask

    always @(pd_reset or pd_hold)
        if (pd_reset !== 1'b0)
            held = 0.0;
        else if (pd_hold === 1'b0 && held < BASELINE_MV)
            held = BASELINE_MV;

    task automatic pulse(input real charge_fc);
        fork
            #TRIP_NS shaper = GAIN_MV_FC * charge_fc;
            #SETTLE_NS deposit(charge_fc);
            #PULSE_END_NS shaper = 0.0;
        join
    endtask

    always @(posedge bench_pulse)
        pulse(CALIBRATION_FC);

    always @(posedge inj_fire) begin
        injections++;
        pulse(INJECTION_FF * ((vinj_select ? VINJ_FULL : VINJ_HALF) - VINJ_LO)
              + (injections % 2 ? WOBBLE_MV : -WOBBLE_MV) / GAIN_MV_FC);
    end

    // DISCRIMINATOR
    always_comb hit = shaper > THRESHOLD_MV;

    // DIGITISER
    int code;
    always @(held) begin
        code = $rtoi(held + 512.5);
        code = code < 0 ? 0 : code > 1023 ? 1023 : code;
    end
    assign held_code = 10'(code);

    initial begin
        #(LIMIT_US * 1000);
        $display("tester_harness: no count after %0d us", LIMIT_US);
        $finish;
    end

endmodule
