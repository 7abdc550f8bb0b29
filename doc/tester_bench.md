# Production tester bench

The bench runs the production tester's program against the channel, with the sequencer as
RTL. `benches/tester/tester.sv` is the tester, and `benches/tester/tester_top.sv`
puts it and `rtl/tm_sequencer.sv` into one Icarus model, which ngspice runs in d_cosim around
the transistor `front_end` or the Verilog-A `front_end_model`. `easel/tester.py` compiles the
Verilog, writes the deck in the run folder, runs ngspice and reads the tester's count. The row
`sequencer_bench` takes the count, which must be 0.

## Connections

The tester drives `clk`, `rst_n`, `test`, `start`, `pd_reset_ext` and `self_trig` of the
sequencer and reads `ready` and `hit_seen` inside the Verilog. Everything that crosses to the
analog side goes through one input vector and one output vector of the d_cosim instance, in
the order of the ports of `tester_top`.

| Signal | From | To | Bridge |
|---|---|---|---|
| `held_code[9:0]` | digitiser of `held` minus `vref`, 1 mV a step, offset 512 | tester | adc_bridge, 0.5 V threshold, 1 ns delay |
| `hit` | front end, 20 fF load | sequencer | adc_bridge, `vdd_logic`/2 threshold, 1 ns delay |
| `pd_reset`, `pd_hold`, `inj_fire` | sequencer | channel pins, driven directly | dac_bridge, 0 to `vdd_logic`, 1 ns edges |
| `self_trig`, `hit_seen` | tester, sequencer | nodes of their own, saved for the waveforms | dac_bridge, 0 to `vdd_logic`, 1 ns edges |
| `vinj_select` | tester | `vinj_hi` through 100 Ohm | dac_bridge, 1.05 V low, 1.1 V high, 1 ns edges |
| `bench_pulse` | tester | 3.2 uA into `in` while high | dac_bridge, 0 to 1 V, 1 ns edges |
| `done` | tester | stops the transient | dac_bridge, 0 to 1 V |

The front end's `vth` is the bench's `vth` node, 1.25 V through 100 Ohm from
`benches/bench_sources.inc`. That is 50 mV above `vref`, about 4.8 fC, so both injections
(16 fC and 8 fC, about 170 mV and 85 mV at the shaper) and the bench pulse cross it. The logic
pins have no series resistor, because 50 Ohm into a pin's capacitance makes a node of a few ps,
which stopped the channel bench with "timestep too small" at logic edges.

The digitiser is a bench instrument made of B-sources and is no part of the IP. A 5 ns
`bench_pulse` carries 16 fC, because its equal edges leave the charge at the current times the
logic pulse's width. The injected charge is 160 fF times `vinj_hi` minus `vinj_lo` (1.0 V), so
16 fC with `vinj_select` high and 8 fC with it low. The deck starts with `held` set to 1.2 V by
`.ic`, because d_cosim outputs are 0 in the operating point and `held` has no other DC path.

## Sequence

Times are those of the Verilog, from a run with no failures. Rising clock edges fall at 0.5 us
plus whole microseconds, and the tester acts 250 ns after one, except for `vinj_select` and
`done`. Every read of `held` is made at least 400 ns after the last change of a logic output.

| Time (us) | Step | Checks |
|---|---|---|
| 0 to 1.75 | `rst_n` low, `pd_reset_ext` high | `pd_reset` high, other outputs low |
| 4.75 | `pd_reset_ext` low, the detector tracks | outputs low |
| 7.51 | baseline read | |
| 7.75 | 16 fC bench pulse | |
| 9.51 | calibration read | 8 to 16 mV/fC above the baseline |
| 9.75 to 10.25 | 500 ns `pd_reset_ext` between clock edges | `pd_reset` follows, `held` within 5 mV of `vref` at 10.15 and of the baseline at 11.51 |
| 11.75 | `test` high | outputs low in TEST_IDLE |
| 15.75 | first `start`, 16 fC | `hit_seen` low at 25.51, `ready` by 60 clocks, read 0.5 us after it within 15 % of the calibration, `hit_seen` high |
| 75.75 | `start` low | `ready` low within 1 clock |
| 78.51 | `vinj_select` low, while `inj_fire` is low | |
| 78.75 | second `start`, 8 fC | as the first, against half the calibration |
| 137.75 | `test` low in READY | 2 clocks of RESET, then outputs low, `held` back at the baseline |
| 148.75 | `test` high, then `start` at 152.75 | |
| 172.75 | `test` low in TRACK, `self_trig` high | the sequence ends in READY, then RESET and SETTLE with only `pd_reset` high, `held` within 5 mV of `vref` at 214.51 |
| 211.75 | `start` low | |
| 235.75 | 16 fC bench pulse in ARMED | `ready` within 6 clocks with `pd_hold` high and `pd_reset` low, read 0.5 us after it within the tolerance of the calibration |
| 240.75 | `start` high | `ready` low within 1 clock |
| 241.51 | `self_trig` low, then `start` low at 243.75 | |
| 246.51 | count printed, `done` high | outputs low |

Each injection is repeated `READINGS` times (8 on the model, 2 on the transistors), which adds
62 us a reading to every time after it. The table is for one reading. Every sequence checks
`hit_seen` twice. It must be low 10 clocks after `start`, when RESET has cleared it and TRACK
runs, and high half a clock after `ready`. The 8 fC injection sets it as well, because its
85 mV at the shaper is about 35 mV over the threshold, several times the discriminator's
hysteresis and trip spread.

The self-triggered part starts SETTLE straight from the RESET that ends the last test-mode
sequence, because `self_trig` rises with `test` low. ARMED cannot be seen from outside, so the
tester waits 25 clocks after `ready` (the RTL takes 23) before the bench pulse. The reading is
judged against the calibration pulse with the same tolerance as the injections (2 % on the
model, 15 % on the transistors). One event is read in each run.

These checks hold for the whole run:

- In test mode `start` rises only while `ready` is low, and `ready` rises only while `start` is
  high and falls only after `start` falls, except when test mode is left.
- In self-triggered readout the handshake is the other way round: `start` rises only while
  `ready` is high, and `ready` rises only while `start` is low and falls only after `start`
  rises.
- `pd_hold` never falls while `pd_reset` is low, and `inj_fire` never falls while both are low.
- The sequencer's outputs are never unknown after reset.

Each failed check prints a `FAIL:` line, and the tester prints `failures = N` at the end. Every
wait is bounded, and a run that reaches the end of the transient (330 us plus 140 us for every
further reading) without a count has hung and fails, as do a crash and a missing count.

## Running

    python3 -m easel.tester model     # the row, on the channel named by ROW_CHANNEL
    python3 -m easel.tester speed     # the same sequence on transistors and on the model

Both run in `$SIGNOFF_DIR` and include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they are
meant to be run by `signoff sim` or `signoff run`. The model needs
`build/model/easel_channel.osdi` in the configuration's `[spice] osdi`, and its parameters are
fitted by `easel.model.characterise` in the run folder before the tester runs.

| Figure | Meaning |
|---|---|
| `failures` | failed checks of the row's run |
| `transistor_failures`, `model_failures` | failed checks of each run of the speed bench |
| `transistor_seconds`, `model_seconds` | ngspice wall time of each run, characterisation not included |
| `speedup` | `transistor_seconds` over `model_seconds` |

At tt_27C_3v3, with other simulations running on the same machine, `signoff sim` of the row's
bench took 175 s of user CPU time, most of it in the model's characterisation, and the speed
bench took 415 s. Of the latter, the transistor run took 238 s of wall time and the model run
2.4 s. The self-triggered part adds 26 us of simulated time to every run, so the transistor
run (two readings) ends at 370.5 us instead of 344.5 us.

## Tests

`tests/test_tester.py` runs the tester against a behavioural channel in
`tests/cases/tester_harness.sv`, without ngspice. The channel's shaper level steps to the
pulse's height 50 ns after a bench pulse or an injection, and its `hit` is that level against a
threshold (50 mV). `hit_seen` and the self-triggered readout come from the sequencer RTL. The
good channel must give a count of 0, and each of these must make it non-zero:

- a wrong expected level, a weak injector and the planted `pd_reset` polarity fault
- a `hit` that never rises (4 `hit_seen` failures and the self-triggered event, 5 in all)
- a threshold between the 8 fC and 16 fC levels (the 2 readings of the second injection)
- a `hit` 150 ns after the pulse, after the peak, which loses the self-triggered reading alone
- broken copies of the sequencer: no `ready`, `pd_hold` dropped with `ready`, no RESET on
  leaving test mode, `hit_seen` not cleared in RESET, a longer RESET, a self-triggered
  release on the wrong edge of `start` and a detector that is not held in reset in ARMED

A `hit` stuck high from power-up is listed as a miss. It was meant to fail the check that
`hit_seen` is low before the injection, but the sequencer sets `hit_seen` on a rising edge of
`hit` while `inj_fire` is high, so a `hit` that never falls leaves it low. The tester still
counts that channel, through the four `hit_seen` checks at `ready` and the self-triggered event.
The low-before check is covered by the sequencer copy that does not clear `hit_seen`.
