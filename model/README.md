# Channel model

`easel_channel.va` is an event-free Verilog-A model of the analog channel (`front_end`), with
the same ports in the same order. `make model` compiles it with OpenVAF into
`build/model/easel_channel.osdi`. It is written as the channel's own state equations, so every
internal node is a signal voltage above the baseline:

- The input is a resistance from `in` to its rest level, one `input_drop` below `vdd`. With the
  detector capacitance it sets the input time constant, and its current is the signal.
- The transimpedance node `outp` and the node `x` are the two Sallen-Key states, with the
  amplifier pole, slew limit and output swing after them.
- The servo integrates the shaper baseline error and subtracts it at `outp`.
- The peak detector charges the hold capacitance one way only, towards a quadratic of the
  shaper output, and its charger saturates at `charger_current`. Hold and reset are smooth
  functions of the logic pins against `vdd_logic`/2, and droop is a conductance to `vref`.
- The injector is 160 fF whose bottom plate moves smoothly from `vinj_lo` to `vinj_hi` as
  `inj_fire` rises.
- The discriminator is a preamplifier, a tanh of `shaper_out` − `vth` on the node `decision`
  with the time constant `comparator_time`, and an output stage that switches where the
  decision crosses zero. `hit` follows the output stage from 0 to `vdd_logic` through
  `hit_resistance`. The node `feedback` follows the output through the same time constant and
  adds `comparator_hysteresis` to the input, so the release sits that far below the trip.

The output stage's gain is finite (its knee is 0.1 % of the decision swing), so the trip and
the release sit a fraction of a millivolt inside `comparator_offset` and
`comparator_offset` − `comparator_hysteresis`. The fit accounts for that.

The model uses no `cross`, `timer`, `transition`, `idtmod` or `absdelay`, which
`tests/test_model.py` checks.

## Wrapper

`spice/front_end_model.spice` holds `.subckt front_end_model` with the ports of `front_end`
and one OSDI instance:

```
in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic vss
```

Every model parameter `NAME` comes from a `.param model_NAME`, so a deck
includes the fitted parameter file ahead of the wrapper and loads the OSDI file (signoff's
`[spice] osdi`, or `pre_osdi` in the deck's control section).

The decks of `easel/model.py` wire the front end and its model by their port lists. `vth` is
driven 50 mV above `vref` by the common bench sources (`benches/bench_sources.inc`), and `hit`
is loaded with 20 fF as in the discriminator's own bench.

## Characterisation

`python3 -m easel.model` characterises the blocks as transistors at the corner that signoff
gives it and fits the model there. Nothing is kept between runs.

| Run | Parameters |
|---|---|
| front end, 4 fC in reset, then 16 fC in reset (as `benches/gain.sp`), then 200,000 e- tracking and held | input, transimpedance and Sallen-Key time constants from the 4 fC pulse, `baseline_offset`, `input_drop`, `supply_current`, `bias_resistance`, `charger_transconductance`, and the transistors' 16 fC gain |
| shaper alone, DC sweep of its input | `shaper_gain`, `shaper_curvature`, `output_headroom`, `output_floor`, `swing_knee` |
| shaper alone, current forced into its output | `output_resistance` |
| shaper alone, 0.4 V input step | `slew_rise`, `slew_fall` |
| peak detector alone, DC sweep while tracking 100 nA | `pd_offset`, `pd_gain`, `pd_curvature` |
| peak detector alone, held forced while holding and in reset, and at 1 MHz | `droop_conductance`, `reset_resistance`, `hold_capacitance` |
| peak detector alone, held swept through the charger's turn-off | `charger_current`, `charger_knee` |
| level shifter alone, DC sweep | `logic_width` |
| injector alone, 100 mV step into a held `in` | `injection_capacitance`, `plate_time` |
| front end, detector leakage step from 100 to 200 nA | `servo_time` |
| discriminator alone, 2.5 µA drawn from `ib`, `vth` 50 mV above `vref`, 20 fF on `hit`: a ramp from 30 mV below `vth` to 30 mV above and back at 2 mV/µs, then steps from `vref` to 10 mV and to 100 mV over the trip, and a current forced into a high `hit` | `comparator_offset`, `comparator_hysteresis`, `comparator_width`, `comparator_time`, `hit_resistance` |

The linear time constants are fitted to the shaper output, `outp`, `x` and `in` of the 4 fC
pulse together. The 16 fC pulse takes no part in the fit, so the gain error compares the model
with transistors on a charge that it was not fitted to.
The charger transconductance is found by bisection so that the model, driven by the
transistors' shaper output, holds the same peak.

The comparator is fitted by least squares to four figures of the discriminator: the trip and
the release (`shaper_out` − `vth` where `hit` crosses half of `vdd_logic`) on the ramp, and the
delays from the input crossing the trip to `hit` at half of `vdd_logic` on the two steps. The
model's figures come from its equations integrated in Python on the inputs that the simulation
applied, so the ramp's own lag and the steps' edges count alike on both sides. The start is a
single-pole tanh comparator that gives both delays in closed form.

A parameter that no bench sets stops the characterisation, and so does a netlist without the
`discriminator` cell, so the bench's cell list must hold it.

`easel.model.characterise(folder)` runs these simulations and returns the path of the
parameter file, `easel_channel.param` in `folder`. The bench then runs the model on the 16 fC
pulse and on twelve charges from 10,000 to 200,000 e- and prints:

| Figure | Meaning |
|---|---|
| `gain_error_pct` | model shaper-peak gain against the transistors' of the same run, absolute |
| `gain_mv_fc` | model shaper-peak gain |
| `transistor_gain_mv_fc` | transistor shaper-peak gain |
| `inl_pct` | worst deviation of held minus `vref` (read while holding) from its least-squares line, in percent of the held value at 200,000 e- |
| `held_full_scale_mv` | that held value |
| `equation_pulse_error_pct`, `equation_injection_error_pct` | compiled model against its own equations integrated in Python, shaper peak of the bench pulse and of the injection |
| `equation_trip_error_pct` | the same for the time from the bench pulse's start to `hit` at half of `vdd_logic` |
| `equation_error_pct` | the worst of the three |
| `input_time_ns` | fitted input time constant with the 50 pF detector |
| `discriminator_trip_mv`, `discriminator_hysteresis_mv` | the discriminator's trip minus `vth` and trip minus release on the ramp, transistors |
| `discriminator_delay_10mv_ns`, `discriminator_delay_100mv_ns` | its delays on the two steps, from the input crossing the trip, transistors |
| `comparator_level_error_uv`, `comparator_delay_error_pct` | the fitted model's worst trip or release error and worst relative delay error against those four figures |
