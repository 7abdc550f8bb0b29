# easel-scint

easel-scint is the charge-readout channel of a scintillation detector chip in IHP SG13G2. It takes
one 1 mm pixel photodetector (50 pF, 100 nA leakage) and gives a shaped pulse and a peak-held
voltage for a sampling ADC. A regulated-cascode current-mode input holds the detector node still,
a Sallen-Key shaper peaks at 100 ns, a peak detector holds the maximum, and a slow servo keeps the
baseline at `vref` whatever the leakage. A charge injector and a small test-mode sequencer let the
production tester check every die.

```
 detector ─► in ─[rgc_core: M1 common gate, MB booster, R_B]─► outp ─[shaper, K ≈ 2.1]─► shaper_out ─[peak_detector]─► held
  50 pF      ▲                                 R_T 600k │  ▲                  │  5 pF                           2 pF + 5 pF
  100 nA     │                            div_mirror ◄──┘  └── servo_ota ◄────┘ (against vref)
             injector 160 fF ◄── level shifters ◄── tm_sequencer (1.2 V) ◄── clk rst_n test start pd_reset_ext
             bias (10 uA in) ──► fixed mirror current, in source, cascode and block currents
```

The cells are xschem schematics in `cells/`, the channel above them is SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised with Yosys onto the kit's standard cells and run
as transistors in the channel benches. `doc/` holds the design review and the design notes.

## Pins and supplies

| Pin | Direction | Domain | Use |
|---|---|---|---|
| `in` | input | analog | detector anode (50 pF, up to 500 nA leakage), injector output |
| `shaper_out` | output | analog | shaped pulse on a baseline at `vref`, drives a 5 pF sampling load |
| `held` | output | analog | peak-held voltage, read against the baseline, drives 5 pF |
| `vref` | input | analog | 1.2 V baseline reference |
| `ibias` | input | analog | 10 µA bias current sourced into the pin |
| `vinj_lo`, `vinj_hi` | input | analog | injection levels, 100 mV apart for 16 fC (1.0 V and 1.1 V) |
| `clk` | input | logic | 1 MHz sequencer clock |
| `rst_n` | input | logic | asynchronous reset, active low |
| `test`, `start` | input | logic | test mode and the tester's start of a sequence |
| `pd_reset_ext` | input | logic | peak-detector reset in normal mode |
| `ready` | output | logic | held value of a test-mode sequence is valid |
| `vdd` | supply | analog | 3.0 to 3.6 V |
| `vdd_logic` | supply | logic | 1.08 to 1.32 V |
| `vss` | supply | | ground |

The analog inputs (`vref`, `vinj_lo`, `vinj_hi`, `ibias`) must come up with `vdd` or after it,
never before, because they would forward-bias the injector's PMOS junctions. The temperature
range is −40 to 85 °C.

## Results

Figures from the schematic (the leaf cells' SPICE netlists with estimated wire loads; no
layout is extracted yet), from one `signoff run signoff/easel.toml` on 2026-12-23 at the four
corners of the specification (tt_27C_3v3, ss_m40C_3v0, ff_85C_3v6, sf_m40C_3v6). The table is
signoff's `spec/table.md` from that run, copied unchanged; `make check` writes it again under
`build/signoff/easel/spec/`. Rows that are missed or not measured stand on `signoff/pending`
with their reasons: the test-mode error at ff_85C_3v6, and the model, tester, reset and flow
rows, whose parts are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, 50 pF and 100 nA detector, shaper output, from .noise with the input core extracted once drawn | at most 5000 | 3341.2 | e- | ff_85C_3v6 | 2622.5 | 3341.2 | met on the schematic |
| ENC at typical after extraction (stretch) | at most 3500 | 3109.4 | e- | tt_27C_3v3 | 3109.4 | 3109.4 | met on the schematic (stretch) |
| charge gain at the shaper peak, bench detector pulse, transistors | at least 8, at most 16 | 9.4223 | mV/fC | ff_85C_3v6 | 9.4223 | 10.534 | met on the schematic |
| peaking time, from the start of the current pulse to the shaper maximum | at least 90, at most 110 | 102.75 | ns | tt_27C_3v3 | 102.75 | 102.75 | met on the schematic |
| shaper baseline shift for a detector leakage step from 0 to 500 nA | at most 10 | 0.35978 | mV | ss_m40C_3v0 | 0.22489 | 0.35978 | met on the schematic |
| charge gain change for the same leakage step | at most 5 | 0.24902 | % | ff_85C_3v6 | 0.067513 | 0.24902 | met on the schematic |
| internal 16 fC injection against 16 fC from the bench source, at the shaper peak, with mismatch | at most 15 | 9.5582 | % | ff_85C_3v6 sample 3 | 0.34022 | 9.5582 | met on the schematic |
| held peak droop from 200 mV over 2 us, schematic | at most 2 | 0.02 | mV | ff_85C_3v6 | 0.02 | 0.02 | met on the schematic |
| baseline servo loop phase margin, shaper inside the loop | at least 60 | 82.1 | deg | sf_m40C_3v6 | 82.1 | 82.57 | met on the schematic |
| regulated-cascode booster loop phase margin, worst of 20 pF and 50 pF at the input | at least 45 | 70.9 | deg | sf_m40C_3v6 | 70.9 | 79.43 | met on the schematic |
| shaper amplifier loop phase margin in the Sallen-Key network, 5 pF load | at least 45 | 84.37 | deg | ff_85C_3v6 | 84.37 | 85.92 | met on the schematic |
| peak detector loop phase margin while tracking, hold capacitor and 5 pF load | at least 45 | 52.42 | deg | sf_m40C_3v6 | 52.42 | 69.32 | met on the schematic |
| from the supplies reaching their level to the shaper baseline staying within 5 mV of its final value | at most 200 | 125.4 | us | ss_m40C_3v0 | 80.84 | 125.4 | met on the schematic |
| whole channel with its logic: held peak per charge for a 16 fC detector pulse, typical | at least 8, at most 16 | 9.7772 | mV/fC | tt_27C_3v3 | 9.7772 | 9.7772 | met on the schematic |
| whole channel with its logic: held peak per charge for a 16 fC detector pulse | at least 8, at most 16 | 8.1261 | mV/fC | ff_85C_3v6 | 8.1261 | 10.44 | met on the schematic |
| test mode run by the sequencer: held value at ready against the detector pulse's | at most 15 | 30.772 | % | ff_85C_3v6 | 1.0383 | 30.772 | missed on the schematic |
| power on both supplies together, idle with the clock running | at most 3.5 | 1.8702 | mW | tt_27C_3v3 | 1.8702 | 1.8702 | met on the schematic |
| Verilog-A model charge gain against transistors | at most 5 |  | % |  |  |  | not measured |
| peak-held INL from 10,000 to 200,000 electrons, on the model (stretch) | at most 1 |  | % |  |  |  | not measured (stretch) |
| self-checking test-mode bench, sequencer in d_cosim around the model | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test, outputs that stay unknown after reset | at most 0 |  |  |  |  |  | not measured |
| stock OpenROAD flow: router, antenna and DRC violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| ready low after start falls, four-phase handshake with the tester (two synchroniser clocks and one state clock) | at most 3 | 2.6508 | us | ss_m40C_3v0 | 2.6503 | 2.6508 | met on the schematic |
| pd_reset_ext to pd_reset in normal mode, a 500 ns pulse between clock edges, through gating only | at most 50 | 1.1454 | ns | ss_m40C_3v0 | 0.79898 | 1.1454 | met on the schematic |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the list of rows and
parts not met or not built yet, which CI prints.

## Commands

Build the netlists and the sequencer and run the unit tests and the sequencer testbench (about
12 seconds after the first build):

```
make test
```

Run the whole channel at typical and print its figures (one 80 µs transient with the sequencer as
transistors, about 20 minutes on one core):

```
make typical
```

Run the tests as CI does (build, unit tests, sequencer testbench, `signoff run` on every
configuration in `signoff/`):

```
make check
```

Both install the Python packages they use (numpy, scipy, pytest). `bash .ci/run` also installs
the Debian packages and then calls `make check`. On an 8-core machine `signoff run` took
37 minutes in the run of 2026-12-23: 19 for the rows, where the four whole-channel transients
(about 18 minutes each, side by side) are the longest, and 18 for the two planted faults, each
a channel transient at typical. `make typical` runs one channel transient at typical.
