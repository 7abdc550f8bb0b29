# easel-scint charge-readout channel

easel-scint reads one 1 mm scintillator photodetector pixel (50 pF, up to 500 nA of leakage)
and gives a shaped pulse and a peak-held voltage for a sampling ADC. It is built in IHP SG13G2:
the analog channel in sg13_hv MOS at 3.0 to 3.6 V, the test logic in sg13g2_stdcell at 1.08 to
1.32 V.

- Current-mode regulated-cascode input: the detector node stays still while its charge is
  conveyed into a 600 kOhm load.
- Sallen-Key shaper with gain, peaking at 100 ns.
- Peak detector with reset and hold, onto 12.8 pF plus the 5 pF sampling load.
- Leakage-tracking servo that holds the shaper baseline at `vref` for any detector leakage.
- 160 fF charge injector and a test-mode sequencer for the production tester.
- Continuous-time discriminator on the shaped pulse, with self-triggered readout: the peak
  detector waits in reset until the discriminator fires.

## Block diagram

```
 detector ─► in ─[rgc_core: M1 common gate, MB booster, R_B]─► outp ─[shaper, K ≈ 2.9]─► shaper_out ─[peak_detector]─► held
  50 pF      ▲                                 R_T 600k │  ▲                  │  5 pF                           12.8 pF + 5 pF
  100 nA     │                            div_mirror ◄──┘  └── servo_ota ◄────┘ (against vref)
             injector 160 fF ◄── level shifters ◄── tm_sequencer (1.2 V) ◄── clk rst_n test start pd_reset_ext self_trig
                                                          ▲      └──► ready hit_seen
             shaper_out ─[discriminator, against vth]─► hit
             bias (10 uA in) ──► fixed mirror current, in source, cascode and block currents
```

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

## Operating conditions

| Condition | Range |
|---|---|
| `vdd` | 3.0 to 3.6 V |
| `vdd_logic` | 1.08 to 1.32 V |
| Temperature | −40 to 85 °C |
| Detector | 50 pF, 100 nA nominal, 0 to 500 nA leakage |
| `clk` | 1 MHz |
| `vref` | 1.2 V |
| `ibias` | 10 µA |

The analog inputs (`vref`, `vinj_lo`, `vinj_hi`, `vth`, `ibias`) must come up with `vdd` or after it,
never before, because they would forward-bias the injector's PMOS junctions.

## Operation

In normal mode (`test` low) a detector pulse gives a positive pulse on `shaper_out` that peaks
100 ns after the charge arrives, and `held` keeps its maximum. `pd_reset_ext` clears the
detector to `vref` through gating only, with no flop in the path, and the ADC reads `held`
against `vref`. The servo keeps the shaper baseline at `vref` for any detector leakage. With
mismatch the baseline lies within −1.8 to +1.6 mV of `vref` (bench `inject` in the run named
under Results, ten samples at each corner, sigma about 1 mV), so `held` less `vref` follows
small charges: a 4 fC pulse reads 9.45 to 12.0 mV/fC, against 10.2 to 11.5 mV/fC at the
shaper peak for 16 fC.

In test mode (`test` high) each rising `start` runs one injection:

| State | Length | Outputs |
|---|---|---|
| RESET | 2 µs | `pd_reset` high, `inj_fire` low |
| TRACK | 50 µs | baseline settles, `pd_reset` high until the last clock |
| FIRE | 1 clock | `inj_fire` high, 160 fF x (`vinj_hi` − `vinj_lo`) into `in` |
| WAIT | 1 µs | detector tracks the pulse |
| HOLD | 1 clock | `pd_hold` high, `inj_fire` drops one clock later |
| READY | until `start` falls | `ready` high, `held` valid |

The tester raises `start` again only after `ready` is low (four-phase handshake). `test` falling
in any state leads through RESET, so `pd_hold` and `inj_fire` never drop while the detector
tracks. A hit of the discriminator while `inj_fire` is high (FIRE to READY) sets `hit_seen`,
which RESET clears, so the tester checks the discriminator on every die with `vth` below the
injected pulse.

In self-triggered readout (`test` low, `self_trig` high) the sequencer waits for events on its
own:

| State | Length | Outputs |
|---|---|---|
| ARMED | until a hit | `pd_reset` high until the discriminator fires, then low at once through gating only |
| HOLD | 1 clock | `pd_hold` high, two to three clocks after the hit |
| READY | until `start` rises | `ready` high, `held` valid |
| RESET | 2 µs | `pd_reset` high |
| SETTLE | 20 µs | `pd_reset` high while the baseline settles; ARMED follows once `start` is low |

`ready` falls as soon as the reader raises `start`. `pd_reset_ext` is ignored in this mode.
`test` and `self_trig` act in IDLE, ARMED and READY, and every change of mode passes RESET.

## Results

Figures from `bash .ci/run` in a clean clone of commit b9446cc on 2026-12-25 (`signoff run`
of each configuration), worst over the four corners of the specification (tt_27C_3v3,
ss_m40C_3v0, ff_85C_3v6, sf_m40C_3v6) unless a corner is named. The view says what was
simulated: "extracted" means rgc_core, div_mirror, the shaper, the peak detector and the
injector extracted from their layouts with the servo, the bias block, the discriminator and the
level shifters as schematics with estimated wire loads, "schematic" a block alone from its
schematic, "model" the fitted Verilog-A model, "RTL" the sequencer
as SystemVerilog in Icarus, "cell transistors" the sequencer synthesised onto the kit's
standard cells and simulated as their transistors, and "gates" the flow's placed and routed
cells.

| Parameter | Limit | Figure | Where | View |
|---|---|---|---|---|
| ENC, 50 pF and 100 nA detector | at most 5000 e- | 3337 e- | ff_85C_3v6 | extracted, .noise |
| ENC at typical (stretch) | at most 3500 e- | 3099 e- | tt_27C_3v3 | extracted, .noise |
| Charge gain at the shaper peak | 8 to 16 mV/fC | 10.23 to 11.50 mV/fC | all corners | extracted |
| Peaking time | 90 to 110 ns | 100.4 ns | tt_27C_3v3 | extracted |
| Baseline shift, leakage 0 to 500 nA | at most 10 mV | 0.042 mV | ss_m40C_3v0 | extracted |
| Gain change, leakage 0 to 500 nA | at most 5 % | 0.11 % | tt_27C_3v3 | extracted |
| Internal 16 fC injection against the bench source, at the shaper peak, 10 mismatch samples a corner | at most 15 % | 9.92 % | ff_85C_3v6 sample 4 | extracted |
| The same, read as `held` at `ready` less `vref` in the test-mode timing | within 15 % | −10.05 to +9.92 % | ff sample 3, ss sample 3 | extracted |
| Shaper baseline less `vref`, the same samples | within 5 mV | −1.77 to +1.63 mV | ff sample 3, ss sample 1 | extracted |
| `held` less `vref` per charge for 4 fC, the same samples | 8 to 16 mV/fC | 9.45 to 12.00 mV/fC | ff sample 3, sf sample 2 | extracted |
| Droop from 200 mV over 2 us | at most 2 mV | 0.001 mV | ff_85C_3v6 | extracted |
| Servo loop phase margin | at least 60 deg | 77.7 deg | ff_85C_3v6 | extracted |
| Booster loop phase margin, 20 and 50 pF | at least 45 deg | 70.1 deg | sf_m40C_3v6 | extracted |
| Shaper loop phase margin | at least 45 deg | 82.1 deg | ff_85C_3v6 | extracted |
| Peak detector loop phase margin, 0.1 to 65 uA | at least 45 deg | 57.5 deg | sf_m40C_3v6 | extracted |
| Start-up to a baseline within 5 mV | at most 200 us | 133 us | ss_m40C_3v0 | extracted, sequencer as cell transistors |
| Held peak per charge, whole channel, `held` less `vref` | 8 to 16 mV/fC | 9.99 to 11.32 mV/fC | all corners | extracted, sequencer as cell transistors |
| Test-mode error, held at `ready` against the detector pulse | at most 15 % | 10.34 % | ss_m40C_3v0 | extracted, sequencer as cell transistors |
| `hit_seen` set by the injected pulse, low before it | set | set | all corners | extracted, sequencer as cell transistors |
| Idle power, both supplies, clock running | at most 3.5 mW | 2.08 mW | tt_27C_3v3 | extracted, sequencer as cell transistors |
| `ready` low after `start` falls, `start` 2 ns after a clock edge | at most 3 us | 0.99 ns | ss_m40C_3v0 | extracted, sequencer as cell transistors |
| `pd_reset_ext` to `pd_reset` | at most 50 ns | 1.06 ns | ss_m40C_3v0 | extracted, sequencer as cell transistors |
| Held drift over 50 us of tracking | at most 3.5 mV | 2.51 mV | ff_85C_3v6 | extracted |
| Least saturation margin at rest | at least 100 mV | 138 mV | ss_m40C_3v0 | extracted |
| Model charge gain against transistors | at most 5 % | 0.35 % | ss_m40C_3v0 | model and extracted |
| Compiled model against its own equations, comparator trip included | at most 1 % | 0.019 % | sf_m40C_3v6 | model |
| Model comparator against the discriminator: trip and release, delays | at most 200 µV, 2 % | 11.9 µV, 0.054 % | sf, ff | model and schematic |
| Model charge gain | 8 to 16 mV/fC | 10.18 to 11.46 mV/fC | all corners | model |
| Held INL, 10,000 to 200,000 e- (stretch) | at most 1 % | 0.067 % | sf_m40C_3v6 | model |
| Tester checks failed, around the model, injections judged at 2 %, `hit_seen` and one self-triggered event | 0 | 0 | tt_27C_3v3 | model and RTL |
| Tester checks failed, around the transistors | 0 | 0 | tt_27C_3v3 | extracted and RTL |
| Outputs unknown after reset | 0 | 0 | | RTL |
| Sequencer testbench cases failed, not on the list of misses | 0 | 0 | | RTL |
| Routing, antenna and DRC violations of the sequencer | 0 | 0 | | gates, stock OpenROAD flow |
| Setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 599.3 ns, 0.248 ns | fast corner for hold | gates, stock OpenROAD flow |
| Discriminator trip against `vth`, 10 mismatch samples a corner | within 6 mV | −2.61 to +1.80 mV | ff sample 5, ss sample 3 | schematic |
| Discriminator hysteresis, the same samples | 3 to 10 mV | 4.07 to 8.44 mV | ss, ff | schematic |
| Discriminator delay at 10 and 100 mV overdrive | at most 40 and 15 ns | 27.0 and 9.6 ns | ff, ss | schematic |
| Discriminator current from `vdd` and input capacitance | at most 60 µA and 100 fF | 53.6 µA, 79.4 fF | sf, ff | schematic |
| Kickback on `shaper_out`, 16 fC | at most 0.5 mV | 0.113 mV | tt_27C_3v3 | extracted and schematic |
| Self-triggered 16 fC event against normal mode | at most 2 % | 0.37 % | tt_27C_3v3 | extracted, sequencer as cell transistors |
| `hit` to the detector's reset | at most 10 ns | 1.02 ns | tt_27C_3v3 | extracted, sequencer as cell transistors |
| Threshold for 1 Hz of noise triggers, an estimate | 10,000 to 30,000 e- | 15,600 to 19,700 e- | sf, ff | extracted, .noise |

The drawn blocks' own rows, each on the extracted block alone: booster loop margin 70.3 deg,
mirror error 0.113 %, shaper loop margin 82.4 deg, droop 0.001 mV and injected charge
9.92 % off 16 fC (limits in the README).

Further figures of the same run, with no limit:

- ENC contributions at tt: the booster 2457 e-, the diverting mirror 1017 e-, the detector's
  shot noise 265 e-, each alone. The rest of the total in quadrature comes from the shaper and
  the other blocks.
- Supply sensitivity: a 1 mV, 2 ns step on `vdd` moves `shaper_out` by -517 mV at tt, the
  same as -47.7 fC of detector charge per mV. `in` follows `vdd`, because the booster holds its
  source-gate voltage, so the 50 pF of the detector passes C dV into the shaper. The
  specification sets no limit on it. Supplies for the channel must be quiet to a level that
  this figure sets (for example 0.1 mV of `vdd` noise in the shaper's band is about 5 fC).
- Noise held in normal mode: the shaper output carries 4.77 to 5.46 mV rms of noise (from
  .noise, sf and ff). A detector that tracks the baseline holds its maximum, which after 2 us
  of tracking was 14.0 to 15.5 mV and after 50 us 16.2 to 18.7 mV above the baseline (bench
  `pd_drift_noise`, one seeded record a corner, so about three sigma; an estimate, because
  devices are silent in a transient). Normal-mode readings therefore carry this pedestal when
  the detector tracks long before an event.
- Spread of one test-mode reading: the noise at the peak is 2.6 to 3.3 % rms of the 16 fC
  pulse (sf and ff). The tester program averages eight readings for each injection, about
  1.2 % rms at ff.
- Pedestal of the peak detector, from a scratch deck of the detector alone (1 kOhm source,
  5 pF load, schematic, 2026-12-24): a 15 mV pulse reads 1.27 to 1.42 mV low, a 150 mV pulse
  2.47 to 3.08 mV low and a 550 mV pulse 6.1 to 8.1 mV low at the four corners.
- Transistor INL at tt, 10,000 to 200,000 e-: 0.049 % (`make transistor-inl` on 2026-12-25,
  extracted blocks as in this run), beside the model's 0.029 % at tt.
- Model speed: the tester's sequence with two readings an injection and one self-triggered
  event took 956 s on the transistor front end and 2.1 s on the model in the same run of bench
  `tester_speed` at tt, a speed-up of 455. Both runs had the sequencer as RTL in d_cosim, and
  the run shared the machine with every other run of the sign-off, so the figure moves with the
  load.

## Self-triggered readout

The discriminator compares `shaper_out` with `vth` and releases the peak detector within a few
nanoseconds of its trip, so the detector never tracks the baseline's noise or its own drift
while it waits. Its figures at the four corners, 10 mismatch samples each (bench
`discriminator`, schematic, the run named under Results):

| Figure | Worst over the corners | Row limit |
|---|---|---|
| trip point against `vth` | −2.6 to +1.8 mV | within 6 mV |
| hysteresis | 4.1 to 8.4 mV | 3 to 10 mV |
| delay at 10 mV overdrive | 27.0 ns | 40 ns |
| delay at 100 mV overdrive, at `hit` | 9.6 ns | 15 ns |
| `hit` to the detector's reset, through the gating and level shifter (tt) | 1.0 ns | 10 ns |
| current from `vdd` | 53.6 µA | 60 µA |
| input capacitance | 79.4 fF | 100 fF |
| kickback on `shaper_out`, 16 fC | 0.28 mV (ss, `make discriminator-runs` on 2026-12-25) | 0.5 mV |

**Threshold against charge.** The smallest charge whose pulse fires the discriminator, by
bisection (`make self-trigger-curves` on 2026-12-25, transistor front end with the sequencer's
gating as an ideal latch, no noise or mismatch):

| `vth` − `vref` | tt | ss_m40C_3v0 | ff_85C_3v6 |
|---|---|---|---|
| 20 mV | 1.94 fC | 1.85 fC | 2.04 fC |
| 50 mV | 4.75 fC | 4.54 fC | 5.04 fC |
| 100 mV | 9.45 fC | 9.02 fC | 9.98 fC |
| 200 mV | 18.8 fC | 17.9 fC | 20.0 fC |

![Threshold charge against vth](plots/self_trigger_threshold.png)

**Held value near the threshold.** An event only a little over the threshold crosses it close to
its peak, and the detector, released after the discriminator's delay, misses part of the rising
edge. With `vth` at `vref` + 50 mV the self-triggered reading against a detector released long
before the event (same run):

| Charge over the threshold charge | 1.03 | 1.1 | 1.25 | 1.5 | 1.75 | 2 | 2.5 | 4 |
|---|---|---|---|---|---|---|---|---|
| tt, % | −18.2 | −10.3 | −4.2 | −0.9 | 0.0 | +0.4 | +0.4 | +0.2 |
| ss_m40C_3v0, % | −15.8 | −8.6 | −3.4 | −1.1 | −0.3 | 0.0 | +0.2 | +0.1 |
| ff_85C_3v6, % | −18.8 | −11.3 | −4.7 | −1.3 | −0.2 | +0.1 | +0.4 | +0.2 |

Events above 1.75 times the threshold charge read within 0.5 %. The 0 to +0.4 % well clear of
the threshold is the floor of the comparison, part of it numerical.

![Held error near the threshold](plots/self_trigger_near_threshold.png)

**Dead time.** `pd_hold` follows the hit after two to three clocks (3.0 µs at the slowest
phase, bench `self_trigger`). After the reader raises `start`, RESET (2 µs), SETTLE (20 µs) and
the synchroniser of `start` take 24 to 25 µs before ARMED returns (sequencer testbench), so a
pixel read at once is dead for about 28 µs an event.

**Pile-up.** The detector keeps the maximum until `pd_hold`, so a second event in the 2 to 3 µs
before it is not added but compared. Two equal 16 fC events 0.5, 1 and 2 µs apart read 100.1 to
100.3 % of one event at tt, ss and ff (same run). A larger second event would be read in place
of the first.

**After an overload.** A 320 fC overload leaves the baseline low while it recovers, and an event
read in that time reads low by the same amount. Error of a 16 fC event against its reading
without the overload, by the wait after the overload (same run):

| Wait | 10 µs | 15 µs | 20 µs | 30 µs | 50 µs |
|---|---|---|---|---|---|
| tt, % | −1.81 | −1.48 | −1.07 | −0.43 | +0.09 |
| ss_m40C_3v0, % | −1.78 | −1.55 | −1.22 | −0.62 | −0.05 |
| ff_85C_3v6, % | −1.81 | −1.39 | −0.86 | −0.18 | +0.25 |

With the readout of the overload and SETTLE at 20 µs, the first event the channel accepts comes
about 30 µs after the overload, where the error is under 0.7 %. A shorter SETTLE trades that
error for dead time.

![Error after an overload against the wait](plots/self_trigger_settle.png)

![Pile-up](plots/self_trigger_pileup.png)

**Noise triggers.** Devices are silent in a transient, so the rate of noise triggers is an
estimate from `.noise` at `shaper_out` by Rice's rate of upward crossings, ν0 exp(−u²/2σ²),
with the discriminator's offset budget (σ 2 mV) added to the noise in quadrature (bench `noise`,
the run named under Results):

| Corner | noise σ, mV | ν0, MHz | threshold for 1 Hz | rate at `vref` + 20 mV |
|---|---|---|---|---|
| tt_27C_3v3 | 5.38 | 4.77 | 31.8 mV, 18,300 e- | 11.0 kHz |
| ss_m40C_3v0 | 5.08 | 4.75 | 30.3 mV, 16,700 e- | 5.8 kHz |
| ff_85C_3v6 | 5.46 | 4.78 | 32.3 mV, 19,700 e- | 13.0 kHz |
| sf_m40C_3v6 | 4.77 | 5.32 | 28.8 mV, 15,600 e- | 3.0 kHz |

Near 1 Hz the rate falls by a decade for every 2.4 mV of threshold, so a pixel whose threshold
sits 6 mV low fires about 180 times more often.

![Noise-trigger rate against threshold](plots/noise_triggers.png)

**Against normal mode.** A 16 fC event in self-triggered readout, the channel with its sequencer
as cells, held against a twin front end released 0.5 µs before the event (schematic
discriminator, servo, bias and level shifters, the other blocks extracted):

| Case | Corner | Held against the twin | Run |
|---|---|---|---|
| 16 fC, 1.45 µs into ARMED | tt_27C_3v3 | 0.37 % | row `self_trigger_held`, the run named under Results |
| the same | ss_m40C_3v0, ff_85C_3v6, sf_m40C_3v6 | 0.34, 0.66, 0.50 % | `make self-trigger-runs`, 2026-12-25 |
| 16 fC, 39 µs into ARMED | ff_85C_3v6 | 0.58 % | the same |
| 16 fC at the first ARMED, 30 µs after 320 fC | tt_27C_3v3 | 0.41 % | the same |

## Curves

All curves come from the same run and were drawn by `make datasheet-plots`.

![Shaper output for 4, 16 and 32 fC](plots/shaper_pulse.png)

![Output noise density at tt](plots/noise_spectrum.png)

![Gain and ENC at the four corners](plots/corners.png)

![Held peak against charge on the model, with its deviation from a straight line](plots/held_vs_charge.png)

The drawn blocks, DRC clean and LVS matched in the same run: rgc_core, div_mirror, the shaper,
the peak detector and the injector.

![rgc_core layout](rgc_core_layout.png) ![div_mirror layout](div_mirror_layout.png)

![shaper layout](shaper_layout.png) ![peak_detector layout](peak_detector_layout.png) ![injector layout](injector_layout.png)

## Open points

Every row of the specification and every own row was met in the run above. These points are
still open:

- The test-mode error at ss and ff (about 10 %) and the injector's own row (9.92 % at ss against
  12 %) come mostly from the injection capacitor's corner (10 %), so neither can keep a 20 %
  margin below its limit.
- The peaking time reads 111.8 ns at ff_85C_3v0 with wcs passives and 89.2 ns at ss_m40C_3v0
  with bcs passives, crossings run outside CI (design notes). The specification sets it at
  typical only.
- The detector's pedestal grew with its margin mend, most on large pulses (above).
- The servo OTA, the bias block and the level shifters are not drawn yet.
