# easel-scint

easel-scint is the charge-readout channel of a scintillation detector chip in IHP SG13G2. It takes
one 1 mm pixel photodetector (50 pF, 100 nA leakage) and gives a shaped pulse and a peak-held
voltage for a sampling ADC. A regulated-cascode current-mode input holds the detector node still,
a Sallen-Key shaper peaks at 100 ns, a peak detector holds the maximum, and a slow servo keeps the
baseline at `vref` whatever the leakage. A charge injector and a small test-mode sequencer let the
production tester check every die. A discriminator on the shaped pulse lets the channel trigger
on its own events: in self-triggered readout the peak detector waits in reset until the
discriminator fires, and the sequencer holds the peak and raises `ready` for the reader.

```
 detector ─► in ─[rgc_core: M1 common gate, MB booster, R_B]─► outp ─[shaper, K ≈ 2.9]─► shaper_out ─[peak_detector]─► held
  50 pF      ▲                                 R_T 600k │  ▲                  │  5 pF                           12.8 pF + 5 pF
  100 nA     │                            div_mirror ◄──┘  └── servo_ota ◄────┘ (against vref)
             injector 160 fF ◄── level shifters ◄── tm_sequencer (1.2 V) ◄── clk rst_n test start pd_reset_ext self_trig
                                                          ▲      └──► ready hit_seen
             shaper_out ─[discriminator, against vth]─► hit
             bias (10 uA in) ──► fixed mirror current, in source, cascode and block currents
```

The cells are xschem schematics in `cells/`, the channel above them is SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised with Yosys onto the kit's standard cells and run
as transistors in the channel benches. The input core (rgc_core), the diverting mirror
(div_mirror), the shaper, the peak detector and the injector are drawn in Magic Tcl in
`layout/`, with helpers shared in `layout/devices.tcl`; the servo OTA, the bias block, the
discriminator and the level shifters are simulated from their schematics with estimated wire loads. `model/` holds the channel's Verilog-A model,
which OpenVAF compiles and `easel/model.py` fits to the blocks at each corner. The production
tester's program (`benches/tester/`) runs with the sequencer RTL in ngspice's d_cosim around the
model or the transistors (`doc/tester_bench.md`), and `flow/` holds the sequencer's settings for
the stock OpenROAD flow. `doc/` holds the datasheet, the design review and the design notes.

## Pins and supplies

| Pin | Direction | Domain | Use |
|---|---|---|---|
| `in` | input | analog | detector anode (50 pF, up to 500 nA leakage), injector output |
| `shaper_out` | output | analog | shaped pulse on a baseline at `vref` (within 2 mV with mismatch), drives a 5 pF sampling load |
| `held` | output | analog | peak-held voltage, reset to `vref` and read against it, drives 5 pF |
| `vref` | input | analog | 1.2 V baseline reference |
| `ibias` | input | analog | 10 µA bias current sourced into the pin |
| `vinj_lo`, `vinj_hi` | input | analog | injection levels, 100 mV apart for 16 fC (1.0 V and 1.1 V) |
| `clk` | input | logic | 1 MHz sequencer clock |
| `rst_n` | input | logic | asynchronous reset, active low |
| `test`, `start` | input | logic | test mode and the tester's start of a sequence |
| `pd_reset_ext` | input | logic | peak-detector reset in normal mode |
| `vth` | input | analog | discriminator threshold, `vref` + 20 to 200 mV (about 1.8 to 18 fC) |
| `self_trig` | input | logic | selects self-triggered readout in normal mode |
| `ready` | output | logic | held value of a test-mode sequence or of a self-triggered event is valid |
| `hit_seen` | output | logic | the discriminator fired on the injected pulse of the current test-mode sequence |
| `vdd` | supply | analog | 3.0 to 3.6 V |
| `vdd_logic` | supply | logic | 1.08 to 1.32 V |
| `vss` | supply | | ground |

The analog inputs (`vref`, `vinj_lo`, `vinj_hi`, `vth`, `ibias`) must come up with `vdd` or after it,
never before, because they would forward-bias the injector's PMOS junctions. The temperature
range is −40 to 85 °C.

## Results

Figures from one `bash .ci/run` in a clean clone of commit b9446cc on 2026-12-25, with an
empty HOME on 8 cores, at the four corners of the specification (tt_27C_3v3, ss_m40C_3v0,
ff_85C_3v6, sf_m40C_3v6). It ended with SIGNOFF PASS for all six configurations and took
21.8 minutes on an otherwise idle machine (doc/design_notes.md). In that run rgc_core, div_mirror, the shaper, the peak detector and the
injector were simulated as extracted from their layouts, and the servo OTA, the bias block, the
discriminator and the level shifters from their schematic netlists with estimated wire loads.
signoff prints "met on the schematic" for the rows that use those four blocks. The model rows are the fitted
Verilog-A model, and the logic rows the sequencer's RTL and the stock OpenROAD flow. The table
is signoff's `build/signoff/easel/spec/table.md` from that run, copied unchanged.
`doc/datasheet.md` gives the same figures with their views, the main curves and the open
points.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, 50 pF and 100 nA detector, shaper output, from .noise with the input core extracted once drawn | at most 5000 | 3336.8 | e- | ff_85C_3v6 | 2590.8 | 3336.8 | met on the schematic |
| ENC at typical after extraction (stretch) | at most 3500 | 3098.9 | e- | tt_27C_3v3 | 3098.9 | 3098.9 | met on the schematic (stretch) |
| charge gain at the shaper peak, bench detector pulse, transistors | at least 8, at most 16 | 10.226 | mV/fC | ff_85C_3v6 | 10.226 | 11.498 | met on the schematic |
| peaking time, from the start of the current pulse to the shaper maximum | at least 90, at most 110 | 100.42 | ns | tt_27C_3v3 | 100.42 | 100.42 | met on the schematic |
| shaper baseline shift for a detector leakage step from 0 to 500 nA | at most 10 | 0.04232 | mV | ss_m40C_3v0 | 0.03556 | 0.04232 | met on the schematic |
| charge gain change for the same leakage step | at most 5 | 0.11338 | % | tt_27C_3v3 | 0.04937 | 0.11338 | met on the schematic |
| internal 16 fC injection against 16 fC from the bench source, at the shaper peak, with mismatch | at most 15 | 9.9185 | % | ff_85C_3v6 sample 4 | 0.0015082 | 9.9185 | met on the schematic |
| held peak droop from 200 mV over 2 us, schematic | at most 2 | 0.001 | mV | ff_85C_3v6 | 0.001 | 0.001 | met |
| baseline servo loop phase margin, shaper inside the loop | at least 60 | 77.67 | deg | ff_85C_3v6 | 77.67 | 79.02 | met on the schematic |
| regulated-cascode booster loop phase margin, worst of 20 pF and 50 pF at the input | at least 45 | 70.07 | deg | sf_m40C_3v6 | 70.07 | 78.41 | met on the schematic |
| shaper amplifier loop phase margin in the Sallen-Key network, 5 pF load | at least 45 | 82.12 | deg | ff_85C_3v6 | 82.12 | 83.6 | met on the schematic |
| peak detector loop phase margin while tracking, hold capacitor and 5 pF load | at least 45 | 57.51 | deg | sf_m40C_3v6 | 57.51 | 60.51 | met on the schematic |
| from the supplies reaching their level to the shaper baseline staying within 5 mV of its final value | at most 200 | 133.41 | us | ss_m40C_3v0 | 91.523 | 133.41 | met on the schematic |
| whole channel with its logic: held peak per charge for a 16 fC detector pulse, typical | at least 8, at most 16 | 10.615 | mV/fC | tt_27C_3v3 | 10.615 | 10.615 | met on the schematic |
| whole channel with its logic: held peak per charge for a 16 fC detector pulse | at least 8, at most 16 | 9.9888 | mV/fC | ff_85C_3v6 | 9.9888 | 11.319 | met on the schematic |
| test mode run by the sequencer: held value at ready against the detector pulse's | at most 15 | 10.341 | % | ss_m40C_3v0 | 0.22512 | 10.341 | met on the schematic |
| power on both supplies together, idle with the clock running | at most 3.5 | 2.0796 | mW | tt_27C_3v3 | 2.0796 | 2.0796 | met on the schematic |
| Verilog-A model charge gain against transistors | at most 5 | 0.3538 | % | ss_m40C_3v0 | 0.21858 | 0.3538 | met on the schematic |
| peak-held INL from 10,000 to 200,000 electrons, on the model (stretch) | at most 1 | 0.067498 | % | sf_m40C_3v6 | 0.029156 | 0.067498 | met on the schematic (stretch) |
| self-checking test-mode bench, sequencer in d_cosim around the model | at most 0 | 0 |  | tt_27C_3v3 | 0 | 0 | met on the schematic |
| Icarus reset test, outputs that stay unknown after reset | at most 0 | 0 |  | tt_27C_3v3 | 0 | 0 | met |
| stock OpenROAD flow: router, antenna and DRC violations of the sequencer | at most 0 | 0 |  | tt_27C_3v3 | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 599.26 | ns | tt_27C_3v3 | 599.26 | 599.26 | met |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.2476 | ns | tt_27C_3v3 | 0.2476 | 0.2476 | met |
| ready low after start falls, four-phase handshake with the tester, start falling 2 ns after a clock edge | at most 3 | 0.00099344 | us | ss_m40C_3v0 | 0.00043407 | 0.00099344 | met on the schematic |
| pd_reset_ext to pd_reset in normal mode, a 500 ns pulse between clock edges, through gating only | at most 50 | 1.0642 | ns | ss_m40C_3v0 | 0.7613 | 1.0642 | met on the schematic |
| hit_seen low before the test-mode injection and high at ready, set by the injected 16 fC pulse with vth at vref + 50 mV | at least 1 | 1 |  | tt_27C_3v3 | 1 | 1 | met on the schematic |
| Icarus testbench of the sequencer: failed cases not on its list of misses, over test mode, self-triggered readout and the hit_seen window | at most 0 | 0 |  | tt_27C_3v3 | 0 | 0 | met |
| held change over 50 us of tracking a still baseline, peak detector alone (12 % test-mode error at ff leaves 2.4 % of 150 mV) | at most 3.5 | 2.514 | mV | ff_85C_3v6 | 0.076 | 2.514 | met |
| rms of the noisy baseline that the detector tracked, against the shaper output noise from .noise (its held rise is printed) | at least 0.98, at most 1.02 | 0.99998 |  | sf_m40C_3v6 | 0.99998 | 0.99999 | met on the schematic |
| least saturation margin of the in source and the peak detector's bias devices, front end at rest, from a transient | at least 100 | 137.92 | mV | ss_m40C_3v0 | 137.92 | 234.11 | met on the schematic |
| compiled Verilog-A model against its own equations integrated in Python: shaper peak of a 16 fC bench pulse and of a 16 fC injection, and the comparator's trip time on the bench pulse, worst of the three | at most 1 | 0.019457 | % | sf_m40C_3v6 | 0.013709 | 0.019457 | met on the schematic |
| fitted model's comparator against the discriminator as transistors, worst of trip and release on the model bench's ramp | at most 200 | 11.897 | uV | sf_m40C_3v6 | 6.2971 | 11.897 | met on the schematic |
| fitted model's comparator against the discriminator as transistors, worst of the delays at 10 and 100 mV over the trip | at most 2 | 0.054315 | % | ff_85C_3v6 | 0.0052566 | 0.054315 | met on the schematic |
| charge gain of the fitted Verilog-A model at the shaper peak, 16 fC bench pulse | at least 8, at most 16 | 10.184 | mV/fC | ff_85C_3v6 | 10.184 | 11.463 | met on the schematic |
| failed checks of the tester's sequence (test mode with hit_seen, one self-triggered event) with the sequencer in d_cosim around the transistor front end | at most 0 | 0 |  | tt_27C_3v3 | 0 | 0 | met on the schematic |
| internal 16 fC injection against 16 fC from the bench source, each read as held at ready less vref in the test-mode timing, with mismatch | at least -15, at most 15 | -10.049 | % | ff_85C_3v6 sample 3 | -10.049 | 9.9174 | met on the schematic |
| shaper baseline less vref, the peak detector's reset level, with mismatch | at least -5, at most 5 | -1.7651 | mV | ff_85C_3v6 sample 3 | -1.7651 | 1.6296 | met on the schematic |
| held at ready less vref per charge for a 4 fC bench pulse in the test-mode timing, with mismatch | at least 8, at most 16 | 9.4454 | mV/fC | ff_85C_3v6 sample 3 | 9.4454 | 11.999 | met on the schematic |
| discriminator trip point against vth on a 1 mV/us ramp, vth at vref + 50 mV, untrimmed, every mismatch sample | at least -6, at most 6 | -2.613 | mV | ff_85C_3v6 sample 5 | -2.613 | 1.8 | met on the schematic |
| discriminator trip on the way up less release on the way down, every mismatch sample | at least 3, at most 10 | 4.066 | mV | ss_m40C_3v0 sample 7 | 4.066 | 8.442 | met on the schematic |
| in crossing the trip point to hit at half vdd_logic, step from the baseline to 10 mV over the trip point | at most 40 | 26.969 | ns | ff_85C_3v6 sample 6 | 23.89 | 26.969 | met on the schematic |
| the same at 100 mV overdrive, the share of hit in the 25 ns path to the peak detector's reset | at most 15 | 9.602 | ns | ss_m40C_3v0 sample 3 | 8.482 | 9.602 | met on the schematic |
| discriminator current from vdd with its 2.5 uA bias current, the larger of hit low and hit high | at most 60 | 53.595 | uA | sf_m40C_3v6 sample 1 | 51.312 | 53.595 | met on the schematic |
| small-signal capacitance on in at 1 MHz, largest of the baseline, the trip point and 100 to 400 mV above the baseline | at most 100 | 79.365 | fF | ff_85C_3v6 sample 1 | 74.151 | 79.365 | met on the schematic |
| shaper output of a front end whose discriminator switches on a 16 fC pulse, against a twin whose discriminator stays high, largest difference over 0.6 us | at most 0.5 | 0.11273 | mV | tt_27C_3v3 | 0.11273 | 0.11273 | met on the schematic |
| threshold above the baseline for 1 Hz of noise triggers at shaper_out with the 2 mV offset budget, an estimate from .noise by Rice's formula | at least 10000, at most 30000 | 15634 | e- | sf_m40C_3v6 | 15634 | 19708 | met on the schematic |
| Rice's rate of upward crossings of the shaper output noise, from .noise | at least 3, at most 8 | 4.7546 | MHz | ss_m40C_3v0 | 4.7546 | 5.3173 | met on the schematic |
| noise-trigger rate at the lowest vth (vref + 20 mV) with the 2 mV offset budget, an estimate from .noise | at most 100 | 13.006 | kHz | ff_85C_3v6 | 3.0217 | 13.006 | met on the schematic |
| 16 fC event in self-triggered readout, channel with its sequencer as cells, held against a normal-mode twin front end released 0.5 us before the event | at most 2 | 0.36881 | % | tt_27C_3v3 | 0.36881 | 0.36881 | met on the schematic |
| hit at half vdd_logic to the peak detector's reset at half vdd, through the sequencer's gating and the level shifter, the rest of the 25 ns budget after the discriminator's 15 ns | at most 10 | 1.0242 | ns | tt_27C_3v3 | 1.0242 | 1.0242 | met on the schematic |
| charge gain in the supply-step bench, the scale of its step_fc_per_mv | at least 8, at most 16 | 10.83 | mV/fC | tt_27C_3v3 | 10.83 | 10.83 | met on the schematic |

The injection row reads each shaper peak against its own baseline. Read as the tester's ADC reads
it, `held` at `ready` less `vref`, the same 40 mismatch samples give −10.05 to +9.92 % (row
`inject_held`), with the shaper baseline −1.77 to +1.63 mV from `vref` and a 4 fC pulse at 9.45
to 12.00 mV/fC.

Each drawn block has a configuration of its own, which passed in the same run with DRC clean,
LVS matched and one row on the extracted block at the four corners:

| Configuration | Layout | Own row | Limit | Worst |
|---|---|---|---|---|
| `signoff/rgc_core.toml` | `layout/rgc_core.tcl` | booster loop margin, 20 and 50 pF | at least 45 deg | 70.3 deg |
| `signoff/div_mirror.toml` | `layout/div_mirror.tcl` | mirror output against input | at most 2 % | 0.113 % |
| `signoff/shaper.toml` | `layout/shaper.tcl` | amplifier loop margin in the Sallen-Key network, 5 pF load | at least 45 deg | 82.4 deg |
| `signoff/peak_detector.toml` | `layout/peak_detector.tcl` | droop from 200 mV over 2 us | at most 2 mV | 0.001 mV |
| `signoff/injector.toml` | `layout/injector.tcl` | charge for a 100 mV step into a held `inj`, against 16 fC | at most 12 % | 9.92 % |

## Set-up

The project runs on a Debian machine with the IHP SG13G2 kit and the open-source tools that
`.ci/run` expects on the path: ngspice, xschem, Yosys (with `read_slang`), Icarus Verilog
(`iverilog`, `vvp`), Magic, KLayout, netgen, OpenVAF, OpenROAD with the OpenROAD flow scripts,
and `signoff`. `.ci/run` installs make, patch and rsync from Debian and numpy, scipy and pytest
from PyPI, and fails at once when any other tool is missing. Python is 3.11.

| Variable | Default | Use |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the kit, under `$PDK_ROOT/ihp-sg13g2` |
| `FLOW_HOME` | `/opt/orfs/flow` | the OpenROAD flow scripts' `flow` folder, with its `Makefile` |
| `PYTHON_EXE` | `/opt/eda/bin/python3` | a Python that imports the `klayout` module, for the GDS fix-up and the layout plots |

`make` writes only under `build/`, `doc/` (the plot targets) and the Python packages' install
folder. xschem keeps its settings under `build/xschem-home`, so an empty or read-only `HOME`
is fine.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the list of rows and
parts not met or not built yet, which CI prints. An empty `signoff/pending` means that nothing
is open. Each run leaves signoff's table of rows in `build/signoff/NAME/spec/table.md` (NAME is
the configuration, for example `easel`).

## Commands

Build the netlists, the sequencer and the channel model, and run the unit tests, the sequencer
testbench and the reset test (about 20 seconds after the first build):

```
make test
```

Run the whole channel at typical and print its figures (one 72.5 µs transient with the
sequencer as transistors, 10 to 20 minutes on one core depending on the machine's load):

```
make typical
```

Other targets:

| Target | What it does |
|---|---|
| `make model` | compiles `model/easel_channel.va` with OpenVAF into `build/model/` |
| `make flow` | runs the stock OpenROAD flow on the sequencer into `build/flow/`, with its DRC, antenna and timing checks (about 3 minutes) |
| `make layout-plots` | writes the layout PNGs of the drawn blocks into `doc/` |
| `make transistor-inl` | runs the model bench's INL sweep on the transistor front end at tt (about 5 minutes), outside CI |
| `make crossings` | runs the short benches at the crossings of the specification's ranges (`runs/crossings.toml`), outside CI |
| `make self-trigger-runs` | runs the self-triggered benches beyond CI's budget: bench `self_trigger` at ss, ff and sf, an event late in ARMED at ff and an event after an overload at tt (`runs/self_trigger.toml`, about 45 core-minutes, side by side) |
| `make discriminator-runs` | runs the kickback bench at ss, ff and sf, beyond CI's budget (a few core-minutes) |
| `make self-trigger-curves` | runs the datasheet's self-triggered curves (threshold, held error near the threshold, SETTLE after an overload, pile-up) at tt, ss and ff with ideal gating, and draws them into `doc/plots/` (about 17 core-minutes) |
| `make datasheet-plots DATASHEET_RUN=build/signoff/easel` | writes the datasheet's curves into `doc/plots/` from one run of `signoff run signoff/easel.toml` |

Run the tests as CI does (build, unit tests, `signoff run` on every configuration in
`signoff/`):

```
make check
```

Both install the Python packages they use (numpy, scipy, pytest). `bash .ci/run` also installs
the Debian packages and then calls `make check`, which runs the six configurations side by
side, the drawn blocks' at a lower priority. The four whole-channel transients (one a corner)
are the critical path, so `signoff/easel.toml` runs with a worker for each of its runs, every
run starts at once, and its command benches run at a lower priority than its decks. The run
above took 21.8 minutes and about 145 core-minutes (doc/design_notes.md).

Six planted faults are caught on short rows: the servo's inputs swapped (row `gain`), the
sequencer's reset polarity (row `sequencer_bench`, the tester bench), a shaper resistor drawn at
twice its width in the schematic and the layout (row `gain`), the discriminator's
hysteresis feedback of the wrong sign (row `disc_trip`), a hit captured by a toggle instead of a
set-only flop (row `sequencer_testbench`) and a missing via in one mirror unit (LVS of
div_mirror).
