`timescale 1ns / 1ps

// Production tester and sequencer, as one d_cosim instance.
module tester_top #(
    parameter real CALIBRATION_FC = 16.0,
    parameter real INJECTION_FF   = 160.0,
    parameter real VINJ_LO        = 1.0,
    parameter real VINJ_FULL      = 1.1,
    parameter real VINJ_HALF      = 1.05,
    parameter int  PULSE_NS       = 5,
    parameter int  CODE_OFFSET    = 512,
    parameter real TOLERANCE      = 0.15,
    parameter int  READINGS       = 8
) (
    input  logic [9:0] held_code,       // digitiser, 1 mV a step
    input  logic       hit,             // discriminator
    output logic       pd_reset,
    output logic       pd_hold,
    output logic       inj_fire,
    output logic       vinj_select,
    output logic       bench_pulse,
    output logic       done,
    output logic       self_trig,
    output logic       hit_seen
);

    logic clk, rst_n, test, start, pd_reset_ext, ready;

    tm_sequencer sequencer (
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

    tester #(
        .CALIBRATION_FC (CALIBRATION_FC),
        .INJECTION_FF   (INJECTION_FF),
        .VINJ_LO        (VINJ_LO),
        .VINJ_FULL      (VINJ_FULL),
        .VINJ_HALF      (VINJ_HALF),
        .PULSE_NS       (PULSE_NS),
        .CODE_OFFSET    (CODE_OFFSET),
        .TOLERANCE      (TOLERANCE),
        .READINGS       (READINGS)
    ) bench (
        .clk          (clk),
        .rst_n        (rst_n),
        .test         (test),
        .start        (start),
        .pd_reset_ext (pd_reset_ext),
        .self_trig    (self_trig),
        .vinj_select  (vinj_select),
        .bench_pulse  (bench_pulse),
        .done         (done),
        .pd_reset     (pd_reset),
        .pd_hold      (pd_hold),
        .inj_fire     (inj_fire),
        .ready        (ready),
        .hit_seen     (hit_seen),
        .held_code    (held_code)
    );

endmodule
