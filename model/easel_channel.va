// Event-free behavioural model of the easel-scint analog channel (front_end).

`include "constants.vams"
`include "disciplines.vams"

module easel_channel(in, shaper_out, held, vref, ibias, vinj_lo, vinj_hi, pd_reset, pd_hold, inj_fire,
                     vth, hit, vdd, vdd_logic, vss);
    inout in, shaper_out, held, vref, ibias, vinj_lo, vinj_hi, pd_reset, pd_hold, inj_fire, vth, hit,
          vdd, vdd_logic, vss;
    electrical in, shaper_out, held, vref, ibias, vinj_lo, vinj_hi, pd_reset, pd_hold, inj_fire, vth, hit,
               vdd, vdd_logic, vss;

    // Internal states carry signal volts above the baseline, balanced in units of 1 S.
    electrical outp;   // transimpedance node, first Sallen-Key node
    electrical x;      // second Sallen-Key node, amplifier input
    electrical amp;    // amplifier output
    electrical servo;  // baseline correction, as volts at outp
    electrical plate;  // injector bottom plate
    electrical decision;  // comparator preamplifier, -1 to 1
    electrical feedback;  // hysteresis feedback, 0 to 1 as hit

    // INPUT
    parameter real input_resistance = 270 from (0:inf);     // Ohm, sets the input time constant with the detector
    parameter real input_drop = 0.75 from [0:inf);          // V, vdd minus in at rest

    // TRANSIMPEDANCE AND SHAPER
    parameter real transimpedance = 600e3 from (0:inf);     // Ohm
    parameter real outp_time = 100e-9 from (0:inf);         // s, transimpedance times the outp capacitance
    parameter real feedback_time = 15e-9 from [0:inf);      // s, transimpedance times C1
    parameter real resistor_ratio = 2.4 from (0:inf);       // transimpedance over R2
    parameter real filter_time = 13e-9 from (0:inf);        // s, R2 times the capacitance on x
    parameter real shaper_gain = 2.05 from (0:inf);         // 1 + RF1/RF2
    parameter real shaper_curvature = 0;                     // 1/V, second-order term of the amplifier's input
    parameter real amplifier_time = 10e-9 from (0:inf);     // s, closed-loop amplifier pole
    parameter real slew_rise = 25e6 from (0:inf);           // V/s
    parameter real slew_fall = 25e6 from (0:inf);           // V/s
    parameter real output_headroom = 0.4 from [0:inf);      // V, vdd minus the highest output
    parameter real output_floor = 0.3 from [0:inf);         // V, lowest output above vss
    parameter real swing_knee = 0.05 from (0:inf);          // V
    parameter real output_resistance = 20 from (0:inf);     // Ohm

    // SERVO
    parameter real servo_time = 200e-6 from (0:inf);        // s, integrator time constant
    parameter real baseline_offset = 0;                      // V, shaper baseline minus vref

    // PEAK DETECTOR
    parameter real pd_offset = 0;                            // V, static held minus in at the baseline
    parameter real pd_gain = 1 from (0:inf);                 // static held slope against in
    parameter real pd_curvature = 0;                         // 1/V
    parameter real charger_current = 160e-6 from (0:inf);   // A
    parameter real charger_transconductance = 1e-3 from (0:inf);  // S
    parameter real charger_knee = 0.1e-3 from (0:inf);      // V, turn-off width of the one-way charger
    parameter real hold_capacitance = 6.04e-12 from (0:inf);  // F
    parameter real droop_conductance = 0;                    // S, held towards vref, negative for creep
    parameter real reset_resistance = 2.5e3 from (0:inf);   // Ohm

    // DISCRIMINATOR
    parameter real comparator_offset = 0;                    // V, trip point minus vth
    parameter real comparator_hysteresis = 5e-3 from [0:inf);  // V, trip minus release
    parameter real comparator_width = 20e-3 from (0:inf);   // V, tanh scale of the preamplifier
    parameter real comparator_time = 10e-9 from (0:inf);    // s, decision time constant
    parameter real hit_resistance = 5e3 from (0:inf);       // Ohm, output resistance of hit

    // INJECTOR, LOGIC AND SUPPLIES
    parameter real injection_capacitance = 160e-15 from [0:inf);  // F
    parameter real plate_time = 300e-12 from (0:inf);       // s, bottom-plate edge
    parameter real logic_width = 0.05 from (0:inf);         // V, tanh scale of the logic pins
    parameter real bias_resistance = 80e3 from (0:inf);     // Ohm, the ibias diode
    parameter real supply_current = 0.57e-3 from [0:inf);   // A, from vdd at rest

    real signal, target, limited, error, scale, rate;
    real reset_level, hold_level, fire_level, plate_level, charge_error, charger;
    real overdrive, hit_level;

    // The output stage switches over 0.1 % of the decision swing, so hit is at half its
    // swing where the decision crosses zero.
    localparam real decision_knee = 1e-3;

    analog function real softplus;
        input value, width;
        real value, width;
        softplus = max(value, 0) + width*ln(1 + exp(-abs(value)/width));
    endfunction

    // Linear for small steps, saturating sharply at one.
    analog function real limit;
        input value;
        real value;
        limit = value/sqrt(sqrt(1 + value*value*value*value));
    endfunction

    analog begin
        // LOGIC LEVELS
        reset_level = 0.5*(1 + tanh((V(pd_reset, vss) - 0.5*V(vdd_logic, vss))/logic_width));
        hold_level = 0.5*(1 + tanh((V(pd_hold, vss) - 0.5*V(vdd_logic, vss))/logic_width));
        fire_level = 0.5*(1 + tanh((V(inj_fire, vss) - 0.5*V(vdd_logic, vss))/logic_width));

        // INPUT
        signal = (V(in, vss) - V(vdd, vss) + input_drop)/input_resistance;
        I(in, vss) <+ signal;

        // INJECTOR
        // The plate charges over plate_time on its own node. A plate that followed the logic
        // edge directly moved 0.1 V in about 0.1 ns, faster than the step control resolves
        // on the 50 pF input, and the injected charge came out several percent high.
        plate_level = V(vinj_lo, vss) + V(vinj_hi, vinj_lo)*fire_level;
        I(plate) <+ plate_time*ddt(V(plate)) + V(plate) - plate_level;
        I(in, vss) <+ injection_capacitance*ddt(V(in, vss) - V(plate));

        // SALLEN-KEY SHAPER
        I(outp) <+ outp_time*ddt(V(outp)) + feedback_time*ddt(V(outp) - V(amp))
                   + V(outp) + resistor_ratio*(V(outp) - V(x)) - transimpedance*signal + V(servo);
        I(x) <+ filter_time*ddt(V(x)) - (V(outp) - V(x));

        // AMPLIFIER SLEW AND SWING
        error = shaper_gain*(V(x) + shaper_curvature*V(x)*V(x)) - V(amp);
        if (error > 0) begin
            scale = slew_rise*amplifier_time;
        end else begin
            scale = slew_fall*amplifier_time;
        end
        rate = scale*limit(error/scale) + 1e-3*error;
        I(amp) <+ amplifier_time*ddt(V(amp)) - rate;
        target = V(vref, vss) + baseline_offset + V(amp);
        limited = target - 0.999*(softplus(target - V(vdd, vss) + output_headroom, swing_knee)
                                  - softplus(V(vss) + output_floor - target, swing_knee));
        I(shaper_out, vss) <+ (V(shaper_out, vss) - limited)/output_resistance;

        // SERVO
        I(servo) <+ servo_time*ddt(V(servo)) - (V(shaper_out, vref) - baseline_offset);

        // PEAK DETECTOR
        charge_error = V(vref, vss) + pd_offset + pd_gain*V(shaper_out, vref)
                       + pd_curvature*V(shaper_out, vref)*V(shaper_out, vref) - V(held, vss);
        charger = (1 - reset_level)*(1 - hold_level)*charger_current
                  *tanh(softplus(charge_error, charger_knee)*charger_transconductance/charger_current);
        I(held, vss) <+ hold_capacitance*ddt(V(held, vss)) - charger;
        I(held, vref) <+ droop_conductance*V(held, vref);
        I(held, vref) <+ reset_level*V(held, vref)/reset_resistance;

        // DISCRIMINATOR
        overdrive = V(shaper_out, vth) - comparator_offset + comparator_hysteresis*V(feedback);
        I(decision) <+ comparator_time*ddt(V(decision)) + V(decision) - tanh(overdrive/comparator_width);
        hit_level = 0.5*(1 + tanh(V(decision)/decision_knee));
        I(feedback) <+ comparator_time*ddt(V(feedback)) + V(feedback) - hit_level;
        I(hit, vss) <+ (V(hit, vss) - hit_level*V(vdd_logic, vss))/hit_resistance;

        // BIAS AND SUPPLY
        I(ibias, vss) <+ V(ibias, vss)/bias_resistance;
        I(vdd, vss) <+ supply_current;
    end
endmodule
