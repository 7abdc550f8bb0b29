# easel-scint

easel-scint is the charge-readout channel of a scintillation detector chip in IHP SG13G2. It takes
one 1 mm pixel photodetector (50 pF, 100 nA leakage) and gives a shaped pulse and a peak-held
voltage for a sampling ADC. A regulated-cascode current-mode input holds the detector node still,
a Sallen-Key shaper peaks at 100 ns, a peak detector holds the maximum, and a slow servo keeps the
baseline at `vref` whatever the leakage. A charge injector and a small test-mode sequencer let the
production tester check every die.

```
 detector ─► in ─[rgc_core: M1 common gate, MB booster, R_B]─► outp ─[shaper, K = 3]─► shaper_out ─[peak_detector]─► held
  50 pF      ▲                                 R_T 600k │  ▲                  │  5 pF                           2 pF + 5 pF
  100 nA     │                            div_mirror ◄──┘  └── servo_ota ◄────┘ (against vref)
             injector 160 fF ◄── level shifters ◄── tm_sequencer (1.2 V) ◄── clk rst_n test start pd_reset_ext
             bias (10 uA in) ──► fixed mirror current, in source, cascode and block currents
```

The cells are xschem schematics in `cells/`, the channel above them is SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised with Yosys onto the kit's standard cells and run
as transistors in the channel benches. `doc/` holds the design review and the design notes.

## Results

RESULTS_TABLE

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the list of rows and
parts not met or not built yet, which CI prints.

## Commands

Run the whole channel at typical and print its figures:

```
make typical
```

Run the tests as CI does (build, unit tests, sequencer testbench, `signoff run` on every
configuration in `signoff/`):

```
make check
```

Both install the Python packages they use (numpy, scipy, pytest). `bash .ci/run` also installs
the Debian packages and then calls `make check`.
