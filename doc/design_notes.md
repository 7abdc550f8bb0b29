# Design notes

Failures met while building the channel, each with its cause and fix. Figures are from the
schematic at tt_27C_3v3 unless a note says otherwise.

## Shaper gain 7 mV/fC with a 145 ns peak

The Sallen-Key values of the idealised network (C1 50 fF, C2 75 fF, R2 400 kOhm) gave
7.0 mV/fC at 145 ns on transistors. The bodies of R_T and R2, the drains of M1 and the mirror
cascode and the wiring put about 150 fF on `outp`, and the PMOS input pair adds about as much
as C2 at the OTA input. We raised the OTA tail to 160 uA for bandwidth and swept the network
on transistors: C1 = C2 = 24 fF and R2 = 250 kOhm give about 10 mV/fC at 100 ns with the
estimated wire loads. The small capacitors make the gain follow the parasitics, so it is rerun
extracted once the input core is drawn.

## Channel bench stopped with "timestep too small" at clock edges

With 20 ns steps the channel transient stopped at the start of a rising clock edge somewhere
between 15 and 80 us, naming `clk`, `vref`, `vinj_lo` or `shaper_out` as the node in trouble.
The sequencer alone, its clock fed through 50 Ohm, stopped the same way, so the gate-level logic
is the cause and the named node is only where Newton failed. A dump of every node before the
failure shows internal stack nodes of the cells floating at odd levels (0.53 V, -0.08 V), which
points at nearly isolated nodes, but no option that we tried removed the failure for every run:
trap against gear, 100 iterations a step, a shunt of 10 GOhm down to 10 MOhm on every node, KLU,
tighter and looser tolerances, 1 pF on the logic pins, a clock input buffer and smooth source
edges. Looser tolerances (reltol 5e-3) ran through but miscounted TRACK (29 clocks instead of
50), so they were dropped. Gear with 100 iterations a step, the 10 GOhm shunt and steps of at
most 2 ns ran the whole 80 us at tt in about 19 minutes, and the channel bench took those
settings. The logic inputs also carry their estimated wire capacitance (20 to 30 fF) in
`spice/wire_loads.spice`.

## Channel and start-up benches still stopped at -40 C and at ff

The figures in this note come from the schematic, in decks run on their own on 2026-12-23,
outside sign-off. The 2 ns steps were not enough at the other corners. The channel bench stopped at sf_m40C_3v6
at 19.25 us, and with other tolerances at 24.75 us; at ss_m40C_3v0 and ff_85C_3v6 it stopped
between 18 and 45 us in trial runs. The start-up bench stopped at ss_m40C_3v0 at 4.47 us, in
the supply ramp with the clock stopped. Each time Newton failed from one accepted point at every
step down to 1e-19 s.

A deck with the sequencer alone on the same 10 us supply ramp reproduces it in 12 s: at ss and
-40 C it stops at 4.48 us, where the latch nodes of all the flip-flops leave subthreshold
together (the logic supply is at 0.48 V). It also stops at ss from -40 C to 27 C and at tt,
-40 C, and runs at tt, 27 C. These did not change the outcome on that deck: trap, backward Euler
(maxord 1), KLU, 1000 iterations a step, reltol 1e-3, tighter abstol and vntol, chgtol and
trtol, gmin 1e-11 and 1e-10, a 0 Ohm drive of the logic inputs, and 2 fF or 5 fF on every net
between the cells. Steps of at most 20 ns let it run (50 ns did not), and so did ngspice's
`cshunt`, a capacitor from every node to ground, of 2 fF or more (1 fF did not). 3 fF on every
node inside the cells let it run, 2 fF did not. The cause is therefore the nodes inside the
standard cells, stack and latch nodes that carry only their junctions and, at low temperature
and low supply, are held by leakage alone.

`cshunt` also loads the analog nodes. The gain bench at tt read 9.97 mV/fC without it, 9.55
with 3 fF and 8.69 with 10 fF, because the shaper's capacitors are 24 fF, so it was not used.
The sequencer's netlist now carries 5 fF on every node inside its cells, written by
`scripts/spice_netlist.py --inner-cap` from the kit's cell netlist (552 capacitors), and no
analog node is touched. It is a simulation aid, not an estimate of the cells' parasitics; it
slows the gates, which only the handshake and external-reset rows see. With it, runs of the
decks outside sign-off went through at all four corners: the sequencer alone with the clock
running at sf with 3 fF and 5 fF, the start-up bench (settling 104, 125, 81 and 107 us at tt,
ss, ff and sf) and the channel bench. At tt the channel read 9.78 mV/fC and a test-mode error
of 1.64 %, the same as the run without the capacitors. Steps of 10 ns still stopped the channel
at ss (tried with 10 fF of `cshunt`), so the 2 ns steps stay.

## Channel operating point takes a minute

With the sequencer's 103 cells as PSP transistors, ngspice needs about 7000 iterations of
gmin stepping for the operating point, about 60 s, before the transient starts. Source
stepping alone fails. We kept the default solver. With the 2 ns steps above, the channel bench
is the longest run of sign-off.

## Wrong operating point at -40 C

At ss_m40C_3v0 and sf_m40C_3v6 every front-end bench read nothing: the shaper output sat near
0.1 V and M1 was off. ngspice had failed its operating point (gmin and source stepping both) and
fell back to a transient operating point, which stopped in a state that was still moving. The
cause is the peak detector: `held` has no DC path when the detector neither tracks a load nor is
reset, so the operating point is singular. Every bench now holds the detector in reset at t = 0
(the channel bench through `pd_reset_ext` for the first microsecond), which is also how the chip
powers up, and the loop bench of the peak detector draws its DC load current from `held`.

## Raw files with duplicate noise names

ngspice lists the flicker noise of every PSP device twice in a `.noise` raw file, and rppd's
noise names hold spaces. The reader refused the file. It now splits the variable list on tabs
and keeps a repeated name as `NAME#2`, and the noise bench adds only the per-device totals.

## Peak detector read low with a gate-driven charger

The first peak detector drove the PMOS charger's gate directly, with an Rz-Cc network to
`vdd`. It was stable but read 7.6 % low at 176 mV, because the gate idles near `vdd` and the
OTA's limited gain turned the 0.65 V needed to switch the charger on into a 35 mV lag. The
charger is now a 4:1 mirror of a PMOS diode that the OTA sinks current from, so the loop sets
the charging current and has no dead zone.

## Peak detector offset and hold kick

A plain five-transistor OTA into the diode held `held` about 7 mV above `in`, because the
pair's drains sat at different voltages. Cascodes and a small level-shift resistor in the load
mirror removed it. A tail switch on `hold_b` kicked `held` by 0.7 mV (1.4 mV at ff, 85 C)
through the pair's gate-source capacitance, so it was removed and the hold pulls only the
charger gate to `vdd`. The `hold` port is therefore unused inside the cell.

## In source short of saturation at ss, -40 C

An operating point of the front end at ss_m40C_3v0 (schematic, `signoff sim` of a probe deck on
2026-12-23) gave the `in` source MS (4 um / 2 um) a V_SD of 0.41 V against a V_DSAT of 0.36 V.
The degeneration takes 0.4 V and `in` sits one V_SG of the booster below `vdd`, so the margin
could only come from MS's own overdrive. MS and its replica MPR in the bias block are now
16 um / 2 um in two fingers, which gives a V_DSAT of 0.20 V and a margin of 0.20 V at the same
corner.

The first try widened MPR and MS alone. MPF (the mirror's fixed input current) and MPC (the
cascode bias) take their gate from the same replica diode, so they fell to about a quarter of
their current. The servo then ran out of trim: the leakage bench read a baseline shift of
822 mV at tt and the servo loop bench stopped with |T| below 1 at 0.1 Hz. MPF and MPC were
widened by the same factor, which restored 0.30 mV and 82 degrees at tt.

## Shaper gain at the bottom of its window

The gain read 9.40 mV/fC at ff_85C_3v6 and 10.50 at sf_m40C_3v6, 18 % above the lower limit at
its worst corner. The divider RF1/RF2 was equal, so K was 2, not the 3 that the schematic's
comments gave. With the drawn input core the gain rose by about 7 % and the peak moved 3 ns
earlier, because the extracted `outp` carries less capacitance than the estimate. We set RF1 to
80 um and R2 to 60 um with the extracted rgc_core and div_mirror in place. RF1 has one bend
(`b=1`), which the kit's rppd counts as a second length, so it is 160 um long and K = 1 + RF1/RF2
is about 3.1 (41.5 and 19.9 kOhm at tt). This note and the schematic first said 2.05, which
left the bend out. The shaper's DC sweep in the model bench reads a closed-loop gain of 2.86 at tt.
`signoff sim` of the gain bench on 2026-12-23 (rgc_core and div_mirror extracted, the rest
schematic) read 10.97, 11.47, 10.37 and 11.60 mV/fC at tt, ss, ff and sf, 30 % above the lower
limit and 38 % below the upper one, with the peak at 100.2 ns at tt.

## Response to a step on vdd

A 1 mV, 2 ns step on `vdd` moves the shaper output by -480 mV at tt, which is -48 fC per mV of
equivalent input charge (bench `supply`, `signoff sim` on 2026-12-23, schematic before the input core was drawn). The booster
holds its V_SG, so `in` follows `vdd` and the 50 pF of the detector passes C dV, 50 fC per mV,
through M1 into the shaper. The specification sets no limit. A reference for the input stage
other than `vdd` would change the architecture, which needs its own review, so the figure is
only printed (`supply.step_fc_per_mv`, bench `supply` at tt) and goes in the datasheet. With
the drawn input core it reads -47.9 fC per mV at tt (`signoff sim`, rgc_core and div_mirror
extracted).

## Detector shot noise was silent

The noise bench's shot-noise resistor had `temper` in its value, and ngspice gives such a
resistor no noise, so about 280 e- of the detector's 2qI was missing. The value is now fixed at
27 C and the resistor is held at 27 C with its own `temp`, so its 4kT/R equals 2qI at every
corner. The bench prints it as `enc_shot_e` (275 e- at tt) and fails if it is absent.

## Peak detector creep, headroom and small-current margin

At ff, 85 C the charger kept delivering current while `held` tracked a still baseline: 6.2 nA
with `held` 30 mV above `in`, so `held` rose 49 mV in 50 us (bench `pd_drift`, schematic). The
pair is still far from switched at that difference, and the load mirror (W/L 4, V_DSAT about
0.45 V) had to go into triode with about 0.2 V across it to carry the M7 side's current. The
charger gate then sat about 0.2 V below `vdd`, and M11 and M12 conducted. We made M9 and M10
32 um / 0.5 um, which leaves about 0.1 V across M10, made M11 and M12 1.5 um long against their
subthreshold leakage, and added a 0.4 uA pull-up (M16) on the charger gate, which the OTA must
exceed before the charger conducts. The hold capacitor grew from 2 to 6 pF. In `signoff sim`
runs of 2026-12-23 (schematic) the drift is 0.05, 0.19, 3.1 and 0.26 mV at tt, ss, ff and sf,
and droop at ff is 0.002 mV. The pull-up and the larger capacitor cost a pedestal: in a pulse
deck outside sign-off a 150 mV pulse read 2.2 to 2.5 mV low and a 15 mV pulse 1.6 to 1.8 mV low.

The wider mirror added capacitance on the charger gate and cost margin at small charger
currents. The 6 pF hold capacitor lowers the crossover to 4 to 13 MHz, and the loop keeps
47.7 degrees or more from 0.1 to 65 uA at all four corners (47.7 at sf, 400 nA; bench `pd`,
schematic). The margin at sf is under the 20 % we aim for above 45 degrees. More hold
capacitance would buy it back at the cost of the largest pulse's charging current, which is
already about 100 uA of the charger's 160 uA.

At ss, -40 C the tail had 0.30 V for a V_DSAT of 0.32 V. M3 and M4 are now W/L 5 and 20, R1 was
lengthened to hold the cascode gate up at ff, and M1 and M2 were widened so that M2 keeps its
margin under that gate. In a scratch deck of the detector alone every bias device kept 119 mV
or more over `in` from 1.2 to 1.8 V. The exceptions are M10 and M16, which are in triode by
design while the charger is off, and M7, which leaves saturation only while charging 65 uA at ss.
The `hold` port drove nothing and was dropped from the cell. The hold pull-up M13 runs from
`hold_b`.

## In source margin at ff

With the peak detector mended, bench `headroom` (schematic) showed the `in` source MS with only
37 mV of margin at ff_85C_3v6, where the booster's V_SG is smallest and leaves MS the least
V_SD. The degeneration RS went from 0.4 V to 0.3 V (RS and its replicas RSR, RSF and RSC
scaled by 0.75, so every mirrored current stays), which gives 129 mV at ff and 212 mV at tt
with the extracted rgc_core. ENC rose by about 60 e- at tt, to 3028 e- (bench `noise`,
extracted input core).

## R_T as strips instead of the kit's serpentine

The kit's Magic serpentine generator for rppd stopped with "Empty stack" (one `popbox` too
many), and with that worked around Magic extracted the snake with both terminals on one net and
a negative width. R_T is therefore drawn as 12 straight rppd strips joined at alternate ends in
Metal2, with a dummy strip at each end, and LVS merges them in series (1159 um against the
1172 um of the schematic's l with 11 bends, inside signoff's allowance for bends). The kit's MOS
generator also needs gate contacts on both sides with a guard ring, otherwise the ring sits too
close on the side without one (80 pSD.i violations in the first layout).

## Channel transient at sf with a looser tolerance

The channel bench takes 20 to 30 minutes a corner and sets the length of CI. With reltol 1e-3
in the deck it ran about a fifth faster at tt (21 against 25 minutes side by side, schematic,
`signoff sim` on 2026-12-23) with the same figures, but in the CI run of commit 1fbe45e it
stopped at sf_m40C_3v6 at 45.25 us, at a rising clock edge, with "timestep too small". The deck
is back at the global reltol of 1e-4, with which a `signoff sim` of the channel alone ran
through at sf_m40C_3v6 (11.48 mV/fC, test-mode error 0.11 %) and ss_m40C_3v0 in 30 minutes.
In the CI run signoff started the channel only after the 40 injection samples and the other
short benches, 8 minutes in. Listing the channel bench first in `signoff/easel.toml` did not
change that order, so CI takes about 35 minutes on 8 cores, over the 30 minutes it aims at.

## Channel transient length

signoff starts the runs of a configuration in the order of its rows, and the locked rows of the
whole channel come after those of every short bench, so in CI the four channel transients
waited about 8 minutes for 73 shorter runs (40 of them the injection samples). The order of
`signoff/easel.toml` does not change that. We shortened both sides:

- The channel bench runs 72.5 us instead of 80 us: the second normal-mode event is at 7.5 us,
  `test` rises at 9.1 us and `start` at 10.1 us, and `start` falls 1.35 us after `ready` rises.
- Its steps are at most 4 ns instead of 2 ns. Side by side on the same machine, the channel at
  tt took 2564 s with 2 ns and 1780 s with 4 ns and read 10.855 and 10.876 mV/fC, test-mode error
  0.15 % and 0.17 %. With 4 ns it also ran at ss_m40C_3v0 (11.36 mV/fC, 10.12 %) and
  sf_m40C_3v6 (11.50 mV/fC, 0.16 %). 8 ns stopped at sf_m40C_3v6 at 51.25 us with "timestep too
  small" at a clock edge. These were `signoff sim` runs of copies of the deck on 2026-12-23,
  input core extracted.
- The injection bench fires the injector 1 us after the bench pulse instead of 3 us and steps at
  1 ns instead of 0.5 ns: 0.49 % against 0.51 % at tt over two samples, and a run of 32 s against
  99 s. The step matters more than the shorter wait: with 2 ns the same bench read 0.15 %, with
  1 ns 0.43 % and with 0.5 ns 0.50 % (nominal, injection at 4 us).
- The gain, noise and leakage benches step at 1 ns instead of 0.5 ns: the gain at tt reads 10.983
  against 10.974 mV/fC, the peak 100.14 against 100.11 ns, in 23 s instead of 69 s.
- The injection bench ends 300 ns after the injection instead of 600 ns (0.4921 % at tt over two
  samples either way).
- The loop benches run their second AC sweep after `alter` on the probe's AC sources instead of
  `alterparam` and `reset`, which parsed the corner's models again for every case. The peak
  detector's seven cases took 294 s at ss in CI and about half of that after the change, with the
  same margins (48.34 deg at tt, 47.84 deg at ss).

In the CI run of commit 28380e2 (clean clone, empty HOME, 8 cores, 39.7 minutes in all, every
row met) the
short benches before the channel took these core-seconds: injection 1658 over its 40 runs, peak
detector loop 830, leakage 248, booster loop 254, noise 155, servo and shaper loops 135 each,
gain 109. The last channel transient started 10.7 minutes in, and each took about 25 minutes
with 4 ns steps. Its operating point alone takes about 50 s of gmin stepping.

A profile of the first 12 us at tt (ngspice `rusage`) showed 83 % of the time in device
evaluation, about 2.7 Newton iterations a time point, and about 380 time points a microsecond,
of which the 4 ns limit alone sets 250. Over those 12 us, 6 ns steps took 15 % less time than
4 ns, trtol 20 took 12 % less, and both together 32 % less, with the normal-mode held gain
reading 10.876, 10.900, 10.883 and 10.917 mV/fC. The channel bench now runs with both. The
whole bench then ran at all four corners side by side (`signoff sim` on 2026-12-23, input core
extracted) in 17.3 to 18.0 minutes:

| Corner | held (mV/fC) | test-mode error | 4 ns, default trtol |
|---|---|---|---|
| tt_27C_3v3 | 10.917 | 0.19 % | 10.876, 0.17 % |
| ss_m40C_3v0 | 11.402 | 10.11 % | 11.360, 10.12 % |
| ff_85C_3v6 | 10.300 | 9.60 % | 10.276, 9.78 % |
| sf_m40C_3v6 | 11.543 | 0.20 % | 11.496, 0.16 % |

The order of the runs is signoff's, but the number of its workers is ours (`-j`). `make
signoff` gives easel.toml 100 workers, one for each of its runs, so the channel transients
start with everything else and share the cores from the first minute instead of waiting for
the short benches. The machine's scheduler then shares the cores out, and the channel
transients, which need the most, end last. In the CI run of commit e8a585d (clean clone, empty
HOME, 8 cores) all three configurations passed in 26 minutes: the spec check of easel.toml took
24.5 minutes and its three faults 75 s. The load average reached about 80 and the memory in use
about 5 GB.

With every run started at once, a bench's wall time is several times its time alone, and
signoff's time-outs count wall time. In the CI run of commit 7e69b39 the flow bench (about 2.5
minutes alone) hit its own 10-minute limit, so rows `flow_violations`, `flow_setup` and
`flow_hold` had no value and easel.toml failed. Its limit is now 30 minutes, as for the other
benches. The longest of the others in that run were start-up (17 minutes against its 30),
`tester_speed` (12) and the peak-detector loop (12). That run took 32 minutes in all, against 26
for the same benches in the run of e8a585d: the four channel transients took about 30 minutes
instead of 23. The CI run of commit b0d6aa8, with the flow's new limit, passed all three
configurations in 31.5 minutes, its channel transients again taking about 30 minutes. CI thus
takes 26 to 32 minutes on this machine, and the channel transient alone sets that. The next
steps are in its operating point (about 50 s of gmin stepping) and in the sequencer's cells,
whose device evaluations take 83 % of the transient. The next note follows this up.

## CI time: start-up steps and channel steps

The benches other than the channel take about as much CPU time in CI as the four channel
transients, so they too set CI time on 8 cores. Each bench alone at tt (`signoff sim`,
2026-12-24, input core extracted) took these core-seconds: start-up 372, injection 203 over its 10 samples, peak-detector
loop 105, model 75, supply step 78, tester 75, `tester_speed` 170, flow 160, leakage 38, headroom
26, booster loop 26, noise 25, gain 23, shaper and servo loops 16 each, `droop`, `pd_drift` and
`reset` under 4. The start-up bench was the largest after the channel, four times 372 s.

**Start-up.** Its 1 ms run stepped at 100 ns at most. The baseline settles with the servo's time
constant of about 10 us, and the ramp's corners and the pulse at 900 us are breakpoints, so the
bench now allows steps of up to 1 us. Hand runs of the CI decks of commit b6b7732 (input core
extracted) with that one change:

| Corner | settle (us), 1 us steps | settle (us), 100 ns steps | core-seconds |
|---|---|---|---|
| tt_27C_3v3 | 119.38 | 119.02 | 62 |
| ss_m40C_3v0 | 138.49 | 138.34 | 85 |
| ff_85C_3v6 | 102.87 | 102.19 | 63 |
| sf_m40C_3v6 | 117.27 | 117.08 | 81 |

The gain at the end of the run is the same to four digits at every corner.

**Channel.** The same machine ran one channel transient in about 15 minutes of CPU time with
little else running, and in about 19.5 minutes when eight ran at once, because the runs share
its caches and memory. With 6 ns steps the four corners took 61,700 to 64,100 Newton iterations
each. In 12 us probes at tt with 15 ns steps, an iteration limit of 15, 30, 50 or 100 a step
gave the same 7,448 iterations, so no step failed on that limit. If the quiet stretches take two
iterations a step, the 24 clock edges of the probe took about 240 iterations each, three
quarters of the total. These are hand runs of copies of the CI decks of b6b7732 (input core
extracted), on 2026-12-24:

| Variant | iterations (tt) | held (mV/fC): tt, ss, ff, sf | test-mode error: tt, ss, ff, sf |
|---|---|---|---|
| 6 ns steps (the bench until now) | 61,662 | 10.917, 11.402, 10.300, 11.543 | 0.19, 10.11, 9.60, 0.20 % |
| 6 ns steps, KLU | 61,627 | 10.917, 11.402, 10.300, 11.543 | 0.19, 10.11, 9.60, 0.20 % |
| 15 ns steps | 47,945 | 11.020, 11.513, 10.404, 11.705 | 0.13, 10.12, 9.56, 0.29 % |
| 15 ns steps, KLU | 47,858 | 11.020, 11.513, 10.404, 11.705 | 0.13, 10.12, 9.56, 0.29 % |

KLU changed no figure and halved the factoring time (105 to 115 s down to 42 to 53 s at 6 ns).
With 15 ns steps and KLU the four corners took 13.0 to 14.0 minutes, four at once. The bench now
runs that way. The held charge reads 1.5 % above the 2 ns steps of the first bench (10.855 mV/fC
at tt), well inside the 8 to 16 mV/fC of the rows.

**Injection.** The bench pulse now comes at 0.3 us instead of 1 us and the injection at 1.3 us,
because the run starts from its operating point and the first microsecond held nothing. The run
is 1.6 us, 1,663 time points instead of 2,363, and the ten samples read the same range
(`signoff sim` of bench `inject` on 2026-12-24: 0.30214 to 0.55346 % at tt, 10.234 to 10.511 %
at ss_m40C_3v0). Between the CI runs of b6b7732 and 248228d (below), none of the 40 samples
moved by more than 0.0033 percentage points.

**Priority.** In the CI run of commit e15b517 (clean clone, empty HOME, 8 cores) all three
configurations passed in 24.5 minutes, with 8,300 core-seconds of user time (`/usr/bin/time`
around `.ci/run`). The four channel transients had only 667 core-seconds each after 18.7
minutes, because they shared the cores with every other run. Every other run had ended 11.4
minutes in, and for the last 11 minutes the channel transients ran alone on half the machine.
`signoff/easel.toml` now runs the project's command benches (loop benches, headroom, model,
tester, flow, reset) under `nice -n 10`, so the channel transients share the cores with the
decks alone, whose runs are short.

In the CI run of commit 248228d (clean clone, empty HOME, 8 cores), with all of the above, the
three configurations passed in 20.5 minutes, with 7,950 core-seconds of user time. The spec
check of easel.toml took 1127 s and its three faults 80 s. The channel transients had 262
core-seconds each after 525 s, while the decks ran, and a full core each from then on; they
ended after about 830 core-seconds each. The figures of the run are in the README. Against the
CI run of b6b7732, the held charge and test-mode error moved as in the table above, the
external reset delay by at most 5 ps, start-up by at most 0.7 us and the injection samples by
at most 0.0033 percentage points; every other row read the same. The command benches ran
slower under `nice`: `tester_speed` timed its transistor run at 672 s against 538 s in the run
of e8a585d.

Not taken:
- reltol 1e-3 in the deck again stopped with "timestep too small", at ff_85C_3v6, 17.75 us, at a
  falling clock edge.
- In the 12 us probes, 30 ns steps, trtol 40 and the trapezoidal rule saved 9 %, 9 % and 16 % of
  the iterations. Each would loosen the pulse's integration further, and the trapezoidal rule
  was run only at tt, over those 12 us.
- The operating point takes 2,499 iterations of dynamic gmin stepping, about 49 s, and 37 s with
  KLU. 1000 iterations before stepping (itl1) or none (noopiter) still needed the gmin stepping,
  and the fixed 20-step gmin ladder and source stepping both failed.

## Crossed corners

We ran the short benches once, outside CI, at the crossings that the specification's ranges
allow beyond its four corners: fast and hot at low supply (ff_85C_3v0, fs_85C_3v0), and passives
against transistors (ss_m40C_3v0 with bcs passives, ff_85C_3v6 with wcs passives). The runs were
`signoff sim` on a temporary configuration that includes `signoff/easel.toml`, on 2026-12-23,
with every block as schematic and before the peak-detector mend and the 0.3 V degeneration of
the `in` source. Every row held there.

| Bench | ff_85C_3v0 | fs_85C_3v0 | ss_m40C_3v0, bcs | ff_85C_3v6, wcs |
|---|---|---|---|---|
| gain (mV/fC), peak (ns) | 10.50, 100.3 | 10.71, 108.9 | 11.37, 89.3 | 11.45, 108.2 |
| noise, ENC (e-) | 3605 | 3676 | 2947 | 3379 |
| leak, baseline (mV), gain (%) | 0.25, 0.27 | 0.30, 0.19 | 0.27, 0.18 | 0.33, 0.28 |
| inject, worst of 10 samples (%) | 9.55 | 0.70 | 9.57 | 10.66 |
| servo margin (deg) | 82.2 | 82.3 | 82.1 | 81.9 |
| rgc margin, worst of 20 and 50 pF (deg) | 80.7 | 80.2 | 76.6 | 75.2 |
| shaper margin (deg) | 81.6 | 82.2 | 81.2 | 82.0 |
| startup (us) | 95.1 | 119.7 | 88.6 | 143.8 |
| supply step (fC per mV) | -47.5 | -47.4 | -45.4 | -48.0 |

Not run at the crossings in that round: the peak-detector benches (`droop`, `pd`,
`pd_drift`), `headroom`, and the level shifter, whose only bench is the channel transient. The
next round, below, ran them.

### Crossed corners on the mended detector and the extracted input core

We ran every corner bench of easel.toml once more at the same four crossings, outside CI, on
2026-12-24, with `signoff sim` on a temporary configuration that includes `signoff/easel.toml`
and adds the four corners (vdd_logic 1.08 V at 3.0 V, 1.32 V at 3.6 V). The input core was
extracted, the peak detector mended, and the benches were those of commit 8608628.

| Bench | ff_85C_3v0 | fs_85C_3v0 | ss_m40C_3v0, bcs | ff_85C_3v6, wcs |
|---|---|---|---|---|
| gain (mV/fC), peak (ns) | 10.13, 101.5 | 10.29, 110.4 | 10.92, 90.8 | 10.90, 110.0 |
| noise, ENC (e-) | 3402 | 3478 | 2770 | 3187 |
| leak, baseline (mV), gain (%) | 0.27, 0.20 | 0.31, 0.10 | 0.28, 0.16 | 0.37, 0.56 |
| inject, worst of 10 samples (%) | 9.65 | 0.62 | 9.69 | 10.65 |
| droop (mV) | 0.001 | 0 | 0.001 | 0.002 |
| servo margin (deg) | 82.3 | 82.4 | 82.2 | 82.1 |
| rgc margin, worst of 20 and 50 pF (deg) | 81.0 | 80.5 | 77.0 | 75.2 |
| shaper margin (deg) | 81.9 | 82.7 | 81.6 | 82.8 |
| pd margin, worst of 0.1 to 65 uA (deg) | 51.0 | 50.2 | 45.9 | 52.9 |
| startup (us) | 96.7 | 121.8 | 89.8 | 152.8 |
| pd_drift (mV) | 3.07 | 1.61 | 0.21 | 2.58 |
| headroom, least margin (mV) | 106.6 | 135.4 | 115.1 | **46.4** |
| supply step (fC per mV) | -47.5 | -47.4 | -45.9 | -48.0 |
| channel: held (mV/fC), test-mode error (%) | 10.16, 9.51 | 10.33, 0.07 | 10.98, 9.80 | 10.88, 10.35 |
| channel: power (mW), handshake (us), reset delay (ns) | 1.79, 2.65, 0.91 | 1.67, 2.65, 0.99 | 1.50, 2.65, 1.12 | 2.24, 2.65, 0.80 |

The channel transient, with 15 ns steps and KLU, ran through at all four crossings. The model,
tester, reset and flow benches were not run at the crossings. Misses:

- `headroom` at ff_85C_3v6 with wcs passives: the `in` source MS has 46 mV of margin against
  the own row's 100 mV (129 mV at ff_85C_3v6 with bcs passives in CI). MS is still in
  saturation, and the channel works there (held 10.88 mV/fC, ENC 3187 e-). MS's V_SD is the
  booster's V_SG, smallest at ff, less the drop across its degeneration RS; RS is an rppd
  resistor, and the run did not separate how much of the 83 mV comes from its wcs value and how
  much from the other resistors. The mend would lower RS again (with its replicas in `bias`),
  which changes the drawn rgc_core and raises ENC, as the note "In source margin at ff" found.
  It was listed then and is mended since (note "In source margin at ff, 3.0 V with wcs
  passives" below).
- `peaking` reads 110.45 ns at fs_85C_3v0 and 110.001 ns at ff_85C_3v6 with wcs, against 90 to
  110 ns. The specification sets the peaking time at tt only, because with no trim the
  corners move it; it is printed here for the record.
- `pd_pm` is 45.9 deg at ss_m40C_3v0 with bcs passives, 200 nA of charger current: met, by
  less than the 47.7 deg of the CI corners.

### Crossed corners with every drawn block

We ran the short benches and the whole channel once more at the crossings, outside CI, on
2026-12-24, with `make crossings`-style `signoff sim` runs of `runs/crossings.toml`. The input
core, the diverting mirror, the shaper, the peak detector and the injector were extracted, the
`in` source at W/L 48 and the detector mended. This round adds ff_85C_3v0 with wcs passives, the
crossing of the `in` source's margin. The detector's own benches at the crossings are in the note
"Peak detector margin against pedestal", and the `in` source's margin in "In source margin at
ff, 3.0 V with wcs passives".

| Bench | ff_85C_3v0 | ff_85C_3v0, wcs | fs_85C_3v0 | ss_m40C_3v0, bcs | ff_85C_3v6, wcs |
|---|---|---|---|---|---|
| gain (mV/fC), peak (ns) | 10.14, 99.8 | 10.75, **111.8** | 10.28, 108.9 | 10.91, **89.2** | 10.95, 108.0 |
| noise, ENC (e-) | 3496 | 3434 | 3563 | 2841 | 3272 |
| leak, baseline (mV), gain (%) | 0.27, 0.20 | 0.38, 0.49 | 0.32, 0.09 | 0.29, 0.16 | 0.38, 0.59 |
| inject, worst of 10 samples (%) | 9.92 | 10.21 | 0.27 | 9.96 | 10.21 |
| servo margin (deg) | 82.3 | 82.2 | 82.3 | 82.2 | 82.1 |
| rgc margin, worst of 20 and 50 pF (deg) | 80.7 | 77.4 | 80.1 | 76.6 | 74.8 |
| shaper margin (deg) | 83.0 | 84.0 | 83.8 | 82.8 | 83.7 |
| startup (us) | 98.9 | 151.7 | 124.5 | 91.7 | 156.6 |
| supply step (fC per mV) | -47.5 | -47.6 | -47.4 | -45.7 | -47.9 |
| channel: held (mV/fC), test-mode error (%) | 10.09, 10.12 | 10.62, 9.69 | 10.22, 0.22 | 10.92, 10.10 | 10.82, 9.78 |
| channel: power (mW), reset delay (ns) | 1.79, 0.91 | 1.68, 0.92 | 1.67, 0.99 | 1.50, 1.12 | 2.24, 0.80 |

Every row held at every crossing but the peaking time, which read 111.8 ns at ff_85C_3v0 with
wcs passives and 89.2 ns at ss_m40C_3v0 with bcs passives against 90 to 110 ns. The
specification sets the peaking time at typical only, because with no trim the RC corners move
it; it is recorded here. The handshake released within 1 ns everywhere.

## Tester bench without an operating point

The first deck of the tester bench, with the sequencer RTL and the tester program in d_cosim,
failed its operating point (gmin and source stepping, singular at the shaper) and started the
transient from a shaper stuck at 0.08 V. d_cosim holds its outputs at 0 until the Verilog has
run, so `pd_reset` was low in the operating point and `held` had no DC path, as in the note on
-40 C above. A bridge with inverted levels for `pd_reset` gave an operating point, but dac_bridge
assumes `out_high` above `out_low` and switched that output in zero time, which stopped the
transistor run with "timestep too small" on `pd_rst_b`. The deck now sets `held` to 1.2 V with
`.ic` for the operating point, and the sequencer resets the detector as soon as the transient
starts.

## Tester bench steps around d_cosim outputs

On the model the Icarus shim printed "time reversal" three to five times at 213.5 us, where
`pd_reset` rises and `pd_hold` falls. d_cosim runs the Verilog after each accepted step and cuts
the step back to an output inside it (1 ns of d_cosim delay). ngspice then took shorter steps
that ended up to 15 ns before the Verilog time, and the Verilog waited there. d_cosim delays of
10 ns and more removed the message on the model, but the transistor run then stopped with
"timestep too small" at a `pd_reset` edge (at 9.76 us with 10 ns, at 157.54 us with 40 ns). The
delay stays at 1 ns. The bench accepts a reversal shorter than the 20 ns step limit, because the
tester reads `held` at least 400 ns after the last change of a logic output, and fails on a
longer one.

## Handshake release through the synchroniser

`ready` fell on the third clock edge after `start` fell: two synchroniser flops and the state
register. The channel bench dropped `start` 0.35 us after an edge, so the row read 2.65 us at
every corner, but with `start` falling just after an edge the release takes 3 us plus
clock-to-q, over the 3 us row. A `ready` gated by `start` alone would rise again if the tester
raised `start` early, while the state machine still sat in READY. We added a set-only flop
clocked by the fall of `start` and held clear while READY is not decoded; `ready` is the READY
decode gated by it. In the sequencer testbench `ready` falls within 50 ns of `start` at 1, 2,
500 and 999 ns after an edge, and stays low when `start` rises again within READY. In
`signoff sim` of bench `channel` at tt (2026-12-24, `start` falling 2 ns after an edge) the
release took 0.49 ns. The figure is far below what signoff expects of a row in us, so the bench
lists it in `as_printed`.

## In source margin at ff, 3.0 V with wcs passives

Bench `headroom` at the crossing ff, 85 C, 3.0 V with wcs passives read 26.8 mV of saturation
margin for MS (extracted core). The booster's V_SG, which is MS's V_SD less the drop across RS,
is smallest there. Cutting RS again would cost ENC, so we lowered MS's V_DSAT: W/L went from 8
(16 um / 2 um) to 48 (48 um / 1 um), and the replicas MPR, MPF and MPC in `bias` were scaled
alike, so every mirrored current stays. rgc_core was redrawn with MS as six 8 um fingers and
passed DRC and LVS at once. In scratch copies of the headroom deck at that crossing, W/L 16
gave 76.6 mV (32 um / 2 um) and 81.0 mV (16 um / 1 um), W/L 32 gave 112.4 mV and W/L 48
125.3 mV. ENC rose by about 60 e- at tt (3083
e- in `signoff sim` of bench `noise`, extracted core, with the shot resistor mended below).

| Corner | MS margin (mV), W/L 48 |
|---|---|
| tt_27C_3v3 | 305.5 |
| ss_m40C_3v0 | 391.5 |
| ff_85C_3v6 | 228.4 |
| sf_m40C_3v6 | 369.3 |
| ff_85C_3v0, wcs | 125.7 |
| ff_85C_3v0 | 205.1 |
| fs_85C_3v0 | 236.5 |
| ss_m40C_3v0, bcs | 464.0 |
| ff_85C_3v6, wcs | 146.3 |

These are `signoff sim` runs of bench `headroom` of 2026-12-24 with the extracted core, before
the peak detector's mend of this round.

## rgc_core's loop bench on stale copies

The booster loop bench of `signoff/rgc_core.toml` carried its own copy of the bias replica (RS
at 37.67 um) and of the shaper input (R2 at 180 kOhm). Both had moved since, so M1 ran at 12 to
13 uA and the drawn block's only row was taken off its operating point. The deck now includes
the real `bias` and `shaper` netlists, copied from `build/netlist` by `easel/rgc_loop.py`. M1
runs at 10.45 uA at tt and the margin reads 75.7 deg (`signoff sim`, extracted rgc_core). No
other bench carries a copy of a cell.

## Model reads injections high

The model read the tester's two injections 6 % above its own calibration pulse (181 mV against
171 mV) where the transistors read within 1 %. A refit of the model's impulse response to the
tester's raw file gave 16.16 fC for the bench pulse and 17.0 fC for the injections. The
model's plate followed a 0.05 V tanh of `inj_fire`, so it moved 0.1 V in about 0.1 ns onto
`in`, a 50 pF node at 2.55 V, where reltol 1e-4 accepts 255 uV (12.8 fC) per Newton check.
The plate now has a node of its own that follows the logic with `plate_time`, fitted from the
injector's own charge edge (0.39 ns at tt), and the model decks run at reltol 1e-6. Bench
`tester` at tt (`signoff sim`, 2026-12-24), each injection the mean of eight readings:

| Model deck | calibration (mV) | 16 fC expected, read (mV) | 8 fC expected, read (mV) |
|---|---|---|---|
| plate node, reltol 1e-4 | 172 | 172.0, 172.0 | 86.0, 84.0 (-2.3 %) |
| plate node, reltol 1e-6 | 170 | 170.0, 171.0 (+0.6 %) | 85.0, 84.0 (-1.2 %) |

The tester now judges the model at 2 % and the transistors at the specification's 15 %. The
model bench runs the compiled model on one 16 fC pulse and one 16 fC injection and compares
their shaper peaks with the model's own equations integrated in Python (row
`model_equations`, 1 %): 0.0034 % and 0.0038 % at tt. The same comparison with the deck at
reltol 1e-4 read 0.0018 % and 0.0041 %, so with the plate node in place the tolerance no longer
moves the shaper peak. The 1 mV digitiser of the tester bench sets the rest.

## Model parameters from block benches

Nine of the model's 30 parameters kept their defaults. Each now comes from a block bench at
the corner, and `easel.model` stops when one does not:

| Parameter | Bench | tt value |
|---|---|---|
| `resistor_ratio` | joins the linear fit of the 4 fC pulse | 2.88 |
| `output_resistance` | shaper alone, current forced into its output | 4.31 kOhm |
| `servo_time` | front end, leakage step from 100 to 200 nA, exponential recovery times the shaper gain | 35.0 us |
| `charger_current`, `charger_knee` | detector alone, held swept through the charger's turn-off | 148.5 uA, 0.29 mV |
| `hold_capacitance` | detector alone in hold, AC current of the held node | 6.04 pF |
| `injection_capacitance`, `plate_time` | injector and level shifter, charge into a held input | 160.8 fF, 0.39 ns |
| `logic_width` | level shifter, DC transfer | 0.19 mV |
| `bias_resistance` | front end, `ibias` at rest | 92.7 kOhm |
| `shaper_curvature` (new) | shaper alone, DC transfer over the signal range | 3.1e-4 /V |

The shaper's closed-loop output resistance (1/(g_m beta)) with the 5 pF load is the OTA's
dominant closed-loop pole, so the fit of the linear time constants gives `amplifier_time` only
the rest (1.8 ns at tt). The level shifter is regenerative, so its DC transfer switches within
one 0.5 mV step of the sweep; the model's logic pins are that sharp, and the model runs did not
stall on them. The shaper's curvature is small, so INL stays small on the model (0.060 % at
tt) and on the transistors: `make transistor-inl` (`signoff sim` of `runs/transistor_inl.toml`
at tt, 2026-12-24, extracted rgc_core, div_mirror, shaper and injector) read 0.094 %, with
14.84 mV at 10,000 e- and 347.79 mV at 200,000 e-.

## Detector holding the baseline's noise

The drift bench drove the detector from a still baseline. Devices are silent in a transient, so
bench `pd_drift_noise` runs the noise bench's `.noise` at `shaper_out`, makes a seeded record of
50.5 us with that spectrum (2 ns samples, scaled to the spectrum's own rms) and lets the
detector track it after a reset. At ff_85C_3v6 (`signoff sim`, 2026-12-24, before this round's
detector mend) the shaper noise is 5.60 mV rms and `held` rose 15.8 mV in 2 us and 17.7 mV in
50 us of tracking, about three sigma. One record gives one draw of the maximum, so the figure
moves with the seed. A test-mode reading holds the noise at the peak, about 5.6 mV of 170 mV
(3 % rms), so the tester program averages eight readings for each injection (about 1.1 % rms).
The row on this bench checks that the noise reached the detector (the record's rms against
`.noise`, within 2 %); the held rise has no limit and goes into the datasheet.

## Shot noise resistor temperature

The noise bench's shot resistor carried `temp=27`. In ngspice-45 that gives the thermal noise of
54 C at every circuit temperature, so the shot noise was 9 % high in power (276 e- against
264 e- at tt). `temp=0` gives the noise of 27 C at -40, 27 and 85 C, so 4kT/R is 2qI, which
`tests/test_shot_noise.py` checks on the bench's own line.

## Injector charge off centre

The drawn injector read 16.17 fC at tt, 1.1 % high: the kit's model gives 160.8 fF for the
10.3 um square and the layout adds 0.9 fF between `bp` and `inj`. At ss_m40C_3v0 (wcs
capacitors) the charge read 10.98 % high against the own row's 12 %. The capacitor is now
10.25 um square, and `signoff run signoff/injector.toml` (2026-12-24, extracted) reads 0.10,
9.92, 9.70 and 0.07 % at tt, ss, ff and sf. The cap_cmim corner alone is 10 %, so the row
cannot have 20 % margin with a 12 % limit. In the channel's `inject` row the worst of the ten
samples at ss went from 10.51 to 10.01 % (`signoff sim`, 2026-12-24).

## Injector and shaper layouts

- The kit's MOS generator puts Metal2 pads on both gate contacts, and the unused one is under the
  minimum area (M2.d). The injector extends each pad 0.5 um over the ring; the shaper covers
  each multi-finger gate bar with a 0.4 um Metal2 strap along its length, because a via pad at
  the centre of the bar left 0.1 um notches (M2.b).
- The injector's Metal4 landing on `bp` was too small (M4.d), and its two PMOS wells 0.01 um
  apart (NW.b). The wells now overlap into one.
- The shaper's R2 dummy heads had too little Metal2 (M2.d). They are tied to the guard ring in
  Metal1 and Metal2, as in rgc_core.
- Magic writes some fingers of the shaper's MN4 and MP4 with drain and source swapped. The
  loop probe moved only the drain position, so on the extracted shaper half of each output
  device would have stayed on the load side. The shaper probe now moves both channel ends.
- The injector bench integrated with steps of up to 100 ps and read 0.2 % low against a charge
  meter on a lone cap_cmim; with 20 ps it agrees.

## Peak detector margin against pedestal

At small charger currents the detector's loop has a second pole at the charger gate, at
(g_m11 + g_0)/C_gate, where g_0 is mostly M10's output conductance. The worst margin falls
where g_m11 is about g_0, between 200 and 400 nA, and it scales with g_0 C_H / (g_m C_gate).
Every change that bought margin also raised the pedestal of a 150 mV pulse: M11 and M12 at
L = 1 um gave 54.2 deg at ss with bcs passives but a 3.8 mV pedestal, and 8 pF of hold
capacitance gave 49.2 deg and 3.5 mV. The old loop's underdamping had cancelled part of the
tracking lag. About 250 scratch variants of the detector alone were run. The best trade was a
wider pair (80 um) with a larger hold capacitance (four 3.2 pF units, 12.8 pF), because the
higher g_m keeps the crossover and lowers the pull-up's offset I16/g_m. M9 and M10 went to
L = 0.45 um, whose larger g_0 moves the gate pole up, and M11 and M12 to L = 0.9 um for less
gate capacitance. A weaker pull-up (0.27 uA) with wider M9 and M10 holds the drift. Not taken:
an RC from the gate to `vdd` and a resistor pull-up, which doubled the pedestal, and a
feed-forward capacitor to the cascode source, which needed picofarads. M7 and M8 were widened
to keep the pair's margin with `in` at 1.8 V at ff and 3.0 V, and R1 was shortened 2.5 % so
that M2 keeps 120 mV at ss.

`signoff sim` of 2026-12-24, the detector schematic before and after, then extracted (with the
5 fF estimate on the charger gate removed, as in the channel now):

| Bench | tt | ss | ff | sf | ff_85C_3v0 | fs_85C_3v0 | ss, bcs | ff_85C_3v6, wcs |
|---|---|---|---|---|---|---|---|---|
| `pd` margin (deg), before | | | | 47.7 (worst of four) | 51.0 | 50.2 | 45.9 | 52.9 |
| `pd` margin (deg), after | 58.3 | 57.8 | 59.8 | 56.7 | 60.0 | 60.4 | 55.3 | 62.1 |
| `pd` margin (deg), extracted | 58.9 | 58.4 | 60.5 | 57.5 | 60.6 | 60.8 | 55.5 | 63.1 |
| `pd_drift` (mV), after | 0.386 | 0.072 | 2.541 | 0.085 | 2.515 | 1.471 | 0.015 | 2.053 |
| `pd_drift` (mV), extracted | 0.376 | 0.076 | 2.514 | 0.087 | 2.493 | 1.456 | 0.023 | 2.026 |
| `droop` (mV), extracted | 0.001 | 0 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |
| `headroom` least (mV), extracted | 233.6 | 137.9 | 200.5 | 200.9 | 202.9 | 236.5 | 181.1 | 146.3 |

In these crossing runs ff_85C_3v0 had bcs passives and fs_85C_3v0 typical ones, as in the
earlier rounds. The cost is on large pulses. In a scratch deck of the detector alone (1 kOhm
source, 5 pF load, schematic) the pedestal of a 150 mV pulse went from 2.44 to 2.70 mV to 2.47
to 3.08 mV at the four corners (up to 4.18 mV at ff_85C_3v6 with wcs passives), and that of a
550 mV pulse from 5.4 to 6.3 mV to 6.1 to 8.1 mV (12.0 mV at that crossing). A 15 mV pulse
reads 1.27 to 1.42 mV low instead of 1.76 to 1.93 mV, and the tracking offset on a 20 mV/us
ramp went from -2.8 to -1.7 to -2.0 mV. The pair's mismatch was not simulated.

## Peak detector layout

The first layout routed every net to a Metal4 trunk. The charger gate extracted at 57.5 fF
against the 5 fF estimate, and the extracted margin fell to 41.8 deg at ss with bcs passives.
The gate is now one local Metal3 bus with M7's drain lifted on Metal4, and M10's drains are the
shared middle strips, which halves their junctions; the net extracts at 16.9 fF. Magic lists
some charger fingers with `held` as their source, so the loop probe that split the charger
gate where the drain is on `held` found nothing; the `pd` loop now breaks `held` at the pair's
gates, which gave the same margin to 0.01 deg on the schematic (`tests/test_loopbench_pd.py`).

## Channel transient at clock edges again

The handshake flop changed the sequencer's gate netlist, and the channel transient, which ran at
every corner with 15 ns steps, trtol 20 and 5 fF inside the cells, stopped with "timestep too
small" at the start of a clock edge at ss_m40C_3v0 (31.25 us). Newton failed from the accepted
point at every step down to the minimum, as in the earlier note. Each change of setting moved
the failure to another corner: trtol 10 ran at tt, ss and ff and stopped at sf (39.25 us); 10 fF
inside the cells ran at tt, ss and sf and stopped at ff (51.25 us); 6 ns steps ran at ss, ff and
sf and stopped at tt (56.25 us). ngspice is deterministic for a given netlist, so the setting
was chosen by running the final netlists (every block drawn but the servo, bias and level
shifters) at all four corners, in `signoff sim` runs of copies of the bench on 2026-12-24:

| Steps of at most | tt | ss_m40C_3v0 | ff_85C_3v6 | sf_m40C_3v6 |
|---|---|---|---|---|
| 15 ns: held (mV/fC), test-mode error (%) | 11.007, 0.11 | stopped at 31.25 us | 10.375, 9.57 | 11.739, 0.48 |
| 10 ns: held (mV/fC), test-mode error (%) | 10.953, 0.10 | 11.495, 9.56 | 10.342, 10.11 | 11.656, 0.23 |

The bench now steps at 10 ns at most, with trtol 20 and 5 fF inside the cells as before. A
change of the sequencer's netlist can move the failure again, so the channel transient must be
run at the four corners after every change of the RTL.

## Logic pins through 50 Ohm stopped the channel transient

With the self-triggered sequencer (164 cells) and the discriminator in the front end, the channel
transient at 10 ns steps stopped with "timestep too small" at sf_m40C_3v6 (41.25 us, "trouble
with node clk") and passed at tt, ss and ff. Clock edges of 5 ns instead of 1 ns moved the stop
to 62.25 us at sf. The clock then drove its pins directly, without the 50 Ohm in series, and
sf, tt and ff passed while ss stopped at 51.25 us with "trouble with node test", a pin that was
quiet at that time but also sat behind 50 Ohm. 50 Ohm into a pin of some tens of fF makes a node
with a time constant of a few ps, far below any step the bench can take, and Newton fails there
once the cells around it switch. Every logic pin of the channel, start-up and self-triggered
benches is now driven by its source directly. The four corners of the channel bench then passed
(`signoff sim` on 2026-12-24, schematic discriminator, servo, bias and level shifters):

| Corner | held, mV/fC | test-mode error, % | power, mW | hit_seen | CPU, s |
|---|---|---|---|---|---|
| tt_27C_3v3 | 10.867 | 0.26 | 2.080 | 1 | 964 |
| ss_m40C_3v0 | 11.398 | 9.76 | 1.610 | 1 | 1000 |
| ff_85C_3v6 | 10.265 | 10.22 | 2.631 | 1 | 1029 |
| sf_m40C_3v6 | 11.562 | 0.33 | 2.310 | 1 | 991 |

The CPU times are from a machine running six to eight simulations at once. The channel
transients took 600 to 850 s a corner with the earlier sequencer in CI, so the larger sequencer
and the discriminator add roughly 150 to 400 s a corner, 10 to 27 core-minutes in all. Power at
tt rose by 0.2 mW, the discriminator's 55 uA from `vdd`.

## Kickback on the shaper output

Bench `kickback` runs two front ends on the same 16 fC pulse. The first one's threshold is at
`vref` + 50 mV, so its `hit` rises and falls on the pulse, and the second one's is 100 mV under
the baseline, so its `hit` stays high. The largest difference of their shaper outputs over
0.6 us is 0.118 mV at tt (`signoff sim`, schematic), against 0.5 mV. The twin below the
baseline sees `in` above `vth` for the whole pulse, as the switching one does once it has
tripped, so their difference holds what the switching puts back on `shaper_out` and the change
of input capacitance before the trip. A first version of the bench also ran a 48 fC pulse
(0.5 V): the difference reached −0.74 and +0.62 mV, shaped like the pulse's derivative, while
both discriminators sat above their thresholds. We read it as the input device's capacitance
depending on how far `vth` sits from `in` (1.25 V against 1.1 V), a loading of 0.15 % of that
pulse rather than a kick, but it was not traced further. The bench keeps the 16 fC pulse, the
case of the 0.5 mV budget. It runs at tt in CI, since the discriminator's benches would take
about 10 core-minutes at four corners against a budget of 8; `make discriminator-runs` runs
the other corners. On 2026-12-24 (`signoff sim`, schematic): 0.118 mV at tt, 0.290 mV at
ss_m40C_3v0, 0.123 mV at ff_85C_3v6 and 0.254 mV at sf_m40C_3v6, 84 to 367 s a corner on a
loaded machine.

## Start-up from uic at sf

With the discriminator in the front end the start-up bench stopped at sf_m40C_3v6 with
"timestep too small, trouble with node vref" at 104.6 us, where the settling baseline passed
the discriminator's release level (1.245 V). Steps of at most 0.25 us and a larger gmin
stopped at the same point, while a threshold of 1.4 V, trtol 1 and a start from the operating
point instead of `uic` all ran. With every source at 0 V at the start both starts describe the
same state, and the operating point's is a consistent one, so the bench now starts from it.
Its four corners then gave settling times of 121.5, 140.7, 104.2 and 118.8 us at tt, ss, ff and
sf (`signoff sim`, 116 to 136 s a corner).

## Faults that ended in an error

The first CI run with the discriminator failed two planted faults although each broke its
bench. signoff counts a fault as caught only when an item of its row goes from pass to fail,
and an error is neither:

- With the hysteresis of the wrong sign, the trip point at ff_85C_3v6 sat more than 10 mV
  under `vth`, below the start of the ramp, so `hit` was high from the start and the trip
  measure failed. The ramp now starts 100 mV under `vth`, and the delay steps start 50 mV under
  the trip point found on the ramp. The faulty cell then reads −64.6 mV at ff and the good one
  is unchanged.
- The testbench bench exited with an error on its 132 unlisted failures, so the row had no
  value. `tests/rtl/run_tb.sh --count` ends without error once the count is printed, and the
  row judges it. A crash or a missing count still fails.

The shaper fault now aims at row `gain` instead of `model_charge_gain`. Both rows see the halved
RF1 (the model is fitted to the same transistors), but the model bench at four corners made
that fault the last of the faults phase, about 6 minutes after the spec check.

## Self-triggered benches and their CI budget

Bench `self_trigger` runs the channel with its sequencer as cells in self-triggered readout
beside a normal-mode twin front end (ideal logic, released 0.5 us before the event and held 2 us
after it). The sequencer passes RESET and SETTLE after reset before ARMED, 20 us at 1 MHz, which
alone cost about 5 minutes a corner, so these benches run the clock at 4 MHz until 7.9 us
(ARMED at 7.75 us) and at 1 MHz from there. The baseline is quiet until the event, so SETTLE's
length does not bear on the reading there. The event crosses the threshold just after a clock
edge, the slowest phase for the hold. The post checks that `pd_reset` stayed high over ARMED
before the event, that the hit released the detector, and the handshake.

Runs of 2026-12-24 (`signoff sim`, schematic discriminator, servo, bias and level shifters, the
other blocks extracted; `make self-trigger-runs` for all but tt):

| Bench, corner | held against the twin, % | hit to the detector's reset, ns | hit to `pd_hold`, us | CPU, s |
|---|---|---|---|---|
| `self_trigger`, tt_27C_3v3 | 0.36 | 1.03 | 3.00 | 443 |
| `self_trigger`, ss_m40C_3v0 | 0.32 | 2.08 | 3.00 | 560 (an earlier run of the same deck) |
| `self_trigger`, ff_85C_3v6 | 0.58 | 0.67 | 3.00 | 550 (an earlier run of the same deck) |
| `self_trigger`, sf_m40C_3v6 | 0.61 | 1.58 | 2.01 | not timed alone |
| `self_trigger_late` (event 39 us into ARMED), ff_85C_3v6 | 0.55 | 0.67 | 3.00 | 964 (with 50 Ohm logic pins) |
| `self_trigger_overload` (16 fC at the first ARMED, 30 us after 320 fC), tt_27C_3v3 | 0.42 | 1.02 | 3.00 | 995 (with 50 Ohm logic pins) |

The CPU times are from a machine running six to eight simulations at once; the whole of
`make self-trigger-runs` took 3,526 s of user time (59 core-minutes) and 26 minutes with a CI
run beside it. At four corners the bench needs about 33 core-minutes against the 16 that the
plan gives it, so it runs at tt in CI (rows `self_trigger_held` and `self_trigger_release`), and
the other corners, the late event and the overload case run as `make self-trigger-runs`, whose
figures are the table above. The late event reads as the early one, since the detector is in
reset for the whole wait, and the event after the overload is within 0.5 % once SETTLE has
passed. At sf the crossing came 3 ns before a clock edge, so the hold followed after two
clocks.

The curves of the datasheet (threshold against charge, the held value near the threshold,
SETTLE after an overload, pile-up) come from `make self-trigger-curves`, which replaces the
sequencer's gating with an ideal latch released 3 ns after `hit`, the measured path, at tt, ss
and ff (17 core-minutes). Two of its figures differ from the plan's estimates: an event reads
within 0.5 % down to 1.75 times the threshold charge and falls below −1 % only under 1.5 times
(the plan put the edge near twice the threshold), and the baseline 10 us after a 320 fC overload
is 2.4 to 3.0 mV low rather than 10 to 17 mV.

## CI time with six configurations

The CI run of commit 606343f (clean clone beside the shared folder, empty HOME, 8 cores,
`/usr/bin/time` around `.ci/run`) took 27 min 42 s with 8,797 core-seconds of user and 103 of
system time, about 148 core-minutes, where the run of 248228d took 132 core-minutes. Three other
workers ran simulations at nice 19 on the machine during that run, so the wall time is longer
than the CPU time over 8 cores (about 18.5 minutes) and longer than an earlier run of the same
sources on an idle machine (22 min 38 s, 142 core-minutes of user time). Every configuration
ended SIGNOFF PASS. CI does not measure each configuration's CPU time on its own, so the drawn
blocks' figures below come from `signoff run` of each configuration alone on 2026-12-24 (user
and system time, on an idle machine, same sources), and
`signoff/easel.toml` is the rest of the total, build and unit tests included:

| Configuration | core-minutes |
|---|---|
| `signoff/shaper.toml` | 0.42 |
| `signoff/peak_detector.toml` | 0.8 |
| `signoff/injector.toml` | 0.27 |
| `signoff/rgc_core.toml` | 0.58 |
| `signoff/div_mirror.toml`, with its fault | 0.31 |
| `signoff/easel.toml` with the build and the tests | about 139 |

The three new configurations stay inside their 8 core-minutes. The channel transients at 10 ns
steps are still the critical path. In the run of 606343f the spec check of easel.toml took 1376 s and its
three faults 252 s (the shaper fault now rebuilds the layout and reruns the model at four
corners).

## Discriminator

The discriminator (`cells/discriminator.sch`) is a PMOS pair (16/2 um, 20 uA tail) on 100 kOhm
rppd loads, a gain stage (30 uA tail) into NMOS diode loads with a cross-coupled pair, and an
output stage on `vdd_logic` that compares copies of the two decision nodes. MXA equals MNB in
ratio, so the trip sits on `vth`, and MXB is 1.26 times MNA, so the release sits 4 to 8 mV
below it. The bias block sinks 2.5 uA from its reference diode (MNDI, a quarter of MNR).
Figures from `signoff sim` of bench `discriminator` at the four corners, 10 mismatch samples
each, schematic:

| Corner | trip error, mV | hysteresis, mV | delay at 10 mV, ns | delay at 100 mV, ns | vdd current, uA | input capacitance, fF |
|---|---|---|---|---|---|---|
| tt_27C_3v3 | −2.22 to 1.71 | 5.45 to 7.04 | 25.6 to 26.2 | 8.99 to 9.21 | 51.5 to 53.4 | 77.0 to 77.4 |
| ss_m40C_3v0 | −2.11 to 1.80 | 4.07 to 5.40 | 25.3 to 26.1 | 9.31 to 9.65 | 51.3 to 53.4 | 74.2 to 74.6 |
| ff_85C_3v6 | −2.61 to 1.32 | 6.67 to 8.44 | 26.5 to 27.0 | 9.16 to 9.36 | 51.7 to 53.5 | 78.9 to 79.4 |
| sf_m40C_3v6 | −2.12 to 1.80 | 4.10 to 5.48 | 23.8 to 24.5 | 8.45 to 8.71 | 51.5 to 53.6 | 77.6 to 78.1 |

Sixty samples at tt with the same stimulus, outside signoff, gave a trip sigma of 1.44 mV
against the 2 mV budget. At the crossings (ff_85C_3v0, fs_85C_3v0, ss_m40C_3v0 with bcs
passives, ff_85C_3v6 with wcs passives, 10 samples each) every figure stayed inside its row,
the worst a 10 mV delay of 28.3 ns at fs. With `vth` at `vref` + 200 mV the delays reach
31.7 and 11.9 ns. 10 fF added on each inner node moved them to at most 32.0 and 11.1 ns.

Design failures on the way:

- Hysteresis was 2.9 mV at tt in the first cut. The cross-coupled ratio and the preamplifier
  gain were raised.
- Hysteresis spread from 4.2 mV at ss, −40 C to 8.8 mV at ff, 85 C with 200 kOhm loads,
  because it scales as one over the preamplifier gain times the gain stage's gm/I, and both
  fall when hot. The preamplifier went to 20 uA on 100 kOhm and the gain stage to 30 uA.
- The delay at 10 mV was 37 to 46 ns with 3.5/3.5 um decision devices, because the decision
  node rose slowly and the output waited for the full flip. The decision devices went to
  3/2.5 um and the output takes 0.15 of the `b` side, so it flips early (24 to 27 ns).
- Channel-length modulation of MP3 and MP4, one drain low and one high at the trip, gave a
  systematic trip error of −0.4 to −1.4 mV. MXA is 1.6 % wider than MNB.
- The trip sigma was 1.67 mV with a 14 um pair and 0.5 um loads. The pair went to 16 um and
  the loads to 0.75 um (1.44 mV). A 24 um pair would give about 1.2 mV but 112 fF on `in`.
- Input capacitance read at the baseline missed the level above the trip, where the input
  device's gate-to-well capacitance is no longer bootstrapped by the tail. The bench takes the
  largest of five levels.
- The bench ramp at 2 mV/us added 0.3 mV to the trip and 0.6 mV to the hysteresis, and 2 ns
  steps read the 10 mV delay 0.6 ns short. The ramp is 1 mV/us and the steps 0.5 ns.
- A comparator that never releases stopped ngspice and voided every figure. The release measure
  is guarded and listed in `may_fail`.

The planted fault `tests/faults/discriminator_hysteresis_sign.patch` ties the cross-coupled
devices' gates to their own drains, so the gain stage's feedback turns negative. `disc_trip` then reads −37 to −44 mV at tt,
−22 to −27 mV at ss and −23 to −28 mV at sf, and at ff `hit` is high before the ramp starts.

## Sequencer with self-triggered readout

`hit_latch` is clocked by `hit` and cleared from a registered decode from RESET until ARMED. It
keeps its hit through HOLD and READY, where it holds the detector out of reset: clearing it at
HOLD would reset the detector unless a further gate held `pd_reset` low, and that gate would
change on the same clock edge as the RESET drive at SETTLE to ARMED and at ARMED to RESET, where
`pd_reset` could glitch. Only the first hit in ARMED can set it, so a hit in RESET or SETTLE,
two hits in one clock and chatter change nothing (sequencer testbench). `hit_seen` is a set-only
flop of its own, clocked by `hit` with `inj_fire` as its window, cleared in RESET.

The gate netlist grew from 115 cells (27 flops, 1390 transistors) to 164 cells (35 flops, 1840
transistors), with area recovery in the mapper; without it the new logic took 172 cells. The
stock flow with a hold margin of 0.2 ns routed to a hold slack of 0.1982 ns, since the flow
repairs hold on global-route parasitics and the routed slack lands a few ps either side of the
margin. The margin is now 0.25 ns: 0 violations, setup slack 599.26 ns, hold slack 0.2476 ns
(`signoff sim signoff/easel.toml flow`).

Design failures on the way:

- Two short `start` pulses within one clock cancel in the toggle capture, so self-triggered
  READY would have waited with `ready` low. READY also leaves on the synchronised level of
  `start`.
- `run` could carry into self-triggered readout and later start a test sequence without a
  `start`. It is cleared at the end of every RESET.
- The testbench's `disable fork` in its wait task killed `hit` pulses that were still running.
  It uses a nested fork.
- One race stays, of the same kind as in the normal-mode gate: if `test` or `self_trig` changes
  in the last clock of RESET, the mode flags and the RESET drive change on one edge and
  `pd_reset` could show a glitch under a nanosecond.

## CI time with the discriminator and self-triggered readout

The CI run of commit 80b82d9 (clean clone beside the shared folder, empty HOME, 8 cores,
`/usr/bin/time` around `.ci/run`, nothing else running on the machine but the end of one
kickback run in its first six minutes) took 29 min 14 s with 11,565 core-seconds of user and
114 of system time, about 195 core-minutes against 148 for the run of 606343f. Every
configuration ended SIGNOFF PASS. The spec check of easel.toml took 1512 s and its five faults
204 s (the last the reset-polarity fault, whose tester bench characterises the model first).

The 47 core-minutes added, as estimated from the separate runs above: the four channel transients about 15
(larger sequencer and the discriminator), bench `discriminator` about 3 at 40 runs, `kickback`
at tt and `self_trigger` at tt about 9, the model, tester and loop benches, which now carry the
discriminator in the front end, most of the rest, and the two new faults under 1.

The wall time is over the 28 minutes aimed for, by 1.2 minutes, while the CPU time over 8 cores
is 24 minutes. Every run starts at once, so the four channel transients (about 1000 s of CPU
each) share the cores with about a hundred shorter runs and end after 25 minutes, and the faults
follow. A first CI run of these sources (commit 7aaf3ca), with five self-triggered runs of
`make self-trigger-runs` beside it for its first 20 minutes, took 36 min 54 s and failed two
faults and the start-up bench at sf (notes above). Not tried yet: running the other decks'
mismatch samples at a lower priority than the channel transients, and a shorter model
characterisation in the reset-polarity fault.

## Servo offset moved the baseline off the detector's reset level

The peak detector resets `held` to `vref`, and the ADC reads `held` against `vref`. The servo
holds `shaper_out` at `vref` plus servo_ota's own input offset. Its pair is degenerated by
2 MOhm to about 0.45 uS at about 0.1 uA a side, so any current mismatch at its drains appears
at the input multiplied by I/g_m, about 0.3 V. The NMOS mirror load (2 by 4 um, undegenerated,
in weak inversion) mismatched by about 7 % sigma, which gave an offset sigma of 19 to 27 mV.
On a die whose baseline sat below `vref`, `held` moved only once the pulse passed `vref`, and
above it the offset stayed in `held` as a pedestal. The shaper-peak injection row reads each
peak against its own baseline and the channel row read `held` against the shaper baseline
without mismatch, so neither saw it.

Bench `inject` now runs the sequencer's test-mode timing on three readings of one mismatch
draw (16 fC from the bench source, 4 fC from the bench source, the injection) and reads `held`
at ready less `vref` (rows `inject_held`, `baseline_offset`, `held_small_charge`). The channel
bench reads `held` against `vref` too. `signoff sim signoff/easel.toml inject servo` at the
four corners, ten samples each for `inject`, 2026-12-25 (extracted blocks, schematic servo; the
margin before is from the CI run of 80b82d9):

| Servo | baseline less `vref` | `inject_held` | 4 fC, `held` less `vref` | `inject` (shaper peak) | servo margin |
|---|---|---|---|---|---|
| before | −66.0 to +24.4 mV | −14.47 to +15.24 % (ss sample 3) | −0.04 to 16.66 mV/fC | 10.02 % | 81.7 deg |
| after | −1.77 to +1.63 mV | −10.05 to +9.92 % | 9.45 to 12.00 mV/fC | 9.92 % | 77.7 deg |

The mend, in `cells/servo_ota.sch`:

- The mirror load has 4 MOhm of rppd degeneration, twice the pair's, so its mismatch counts
  about half at the input, and it is 8 by 32 um. The pair is 12 by 12 um.
- The degeneration lifts the load's drain to about 1 V, above the second stage's gate voltage,
  so MN3 has a 125 kOhm source resistor (R5) that lifts `x` with it and keeps MN2 saturated.
- R5 cuts the second stage's transconductance to about 7 uS, and the 50 kOhm nulling resistor
  then left a right-half-plane zero near 180 kHz. RZ is now 225 kOhm, above the stage's 1/g_m
  of about 140 kOhm, and R5 and RZ are both rppd, so they track over the corners.

In scratch decks of the front end's operating point (not kept), with mismatch on one group of
servo devices at a time, 20 samples at tt, the pair gave 0.59 mV of offset sigma, the load
0.39 mV and the rppd resistors 0.19 mV. The systematic offset is 0.01 to 0.10 mV.

Design failures on the way:

- With the load at 8 by 32 um and RZ unchanged, the servo margin fell to 72 deg. The load's
  4 MOhm against about 2.5 pF of mirror gates puts a pole-zero pair near 15 kHz, close to the
  9 kHz crossover, and the right-half-plane zero cost the rest. A load of 8 by 16 um gave
  75 deg and 1.03 mV of offset sigma, and with RZ at 225 kOhm 78.5 deg.
- That 8 by 16 um load stopped two runs with "timestep too small", sample 3 of bench `inject`
  at ss_m40C_3v0 (at `s1`, with KLU) and bench `startup` at tt (at `vref`). Both ran through
  with the 8 by 32 um load, and that load stays.
- The 12 by 12 um pair loads `shaper_out`: the gain at ff fell from 10.35 to 10.23 mV/fC and
  the peaking time at tt rose from 98.9 to 100.4 ns.

The channel bench's normal-mode event comes 4.5 us after a 32 fC event, while the servo still
recovers from it, and its baseline then sits 2.05 mV below `vref` at tt and 1.88 mV at ss.
Read against `vref`, that event gives 10.615 and 11.161 mV/fC (`signoff sim signoff/easel.toml
channel` at tt and ss, 2026-12-25), where the same bench read 10.867 and 11.398 mV/fC on
2026-12-24 (table above) against the shaper baseline with the old servo.

At the crossings (`signoff sim runs/crossings.toml servo inject`, 2026-12-25, ten samples a
crossing) the baseline stayed within −1.78 to +1.64 mV of `vref`, `inject_held` within
−10.11 to +10.15 %, the 4 fC reading at 9.17 to 11.33 mV/fC and the servo margin at 77.9 to
79.1 deg.

The runs outside CI were repeated on the mended servo on 2026-12-25. `make self-trigger-runs`
read 0.34, 0.66 and 0.50 % at ss, ff and sf, 0.58 % for the late event at ff and 0.41 % after
the overload at tt. `make discriminator-runs` read a kickback of 0.278, 0.118 and 0.242 mV at
ss, ff and sf, and `make transistor-inl` an INL of 0.049 % at tt. In `make self-trigger-curves`
the baseline recovers more slowly after a 320 fC overload than with the old servo, so a 16 fC
event 30 us after it reads −0.62 to −0.18 % where it read −0.28 to +0.05 %. The datasheet
carries these figures. Failures in those runs:

- The kickback bench at ss_m40C_3v0 stopped because its discriminator never switched. The
  operating point of its two front ends failed gmin and source stepping, and the transient op
  that ngspice falls back to left `in` at 1.17 V, still charging. The deck now uses KLU, which
  converges there (0.278 mV, and 0.1127 mV at tt as before). `rshunt=1e10 itl1=500` converged
  too (0.274 mV). The make target had passed that failure, because its grep took any line
  beginning with the bench's name. It now takes only the figure.
- `make transistor-inl` stopped with "unknown subckt", because `runs/transistor_inl.toml` did
  not list the discriminator among its cells since the discriminator joined the front end. It
  does now.
- Without R5 the servo margin was 81.3 to 83.3 deg, but bench `startup` at sf_m40C_3v6 stopped
  with "timestep too small" at `vref`, so R5 stays.

## CI time with the held reading

The CI run of commit 32a67b3 (clean clone beside the shared folder, empty HOME, 8 cores,
`/usr/bin/time` around `.ci/run`, nothing else running on the machine) took 23 min 5 s with
9,308 core-seconds of user and 107 of system time, about 157 core-minutes. Every configuration
ended SIGNOFF PASS. The spec check of easel.toml took 1219 s and its five faults 134 s. Bench
`inject` now runs three short transients a sample from the operating point with KLU and steps
of up to 20 ns, about 22 core-seconds a sample with eight runs at once (`signoff sim` of bench
`inject`, 2026-12-25). The single 1.6 us transient at 1 ns steps that it replaces took about 20
core-seconds a sample alone (note above). The run of 80b82d9 took 195 core-minutes and 29.2
minutes. This run's transistor run of `tester_speed` took 1028 s against 1295 s there, and no
other bench was timed alone in both, so the rest of the difference is not traced. The CI run of
b9446cc (kickback deck on KLU, same conditions) took 21 min 48 s with 8,593 core-seconds of user
and 96 of system time, about 145 core-minutes, and read the same table.

## Open points

- The injector's own row reads 9.92 % at ss against 12 %, under the 20 % margin aimed for,
  because the cap_cmim corner alone is 10 % (note above).
- Large pulses read further low since the detector's mend (pedestal table above).
- A `hit` stuck high from power-up never makes the edge that sets `hit_seen`, so the tester's
  check that `hit_seen` is low before the injection cannot see it. The tester fails that
  channel on the other checks (five failures), and the case stays in `tests/test_tester.py` as
  an expected failure.
- If `test` or `self_trig` changes in the last clock of RESET, `pd_reset` could glitch for
  under a nanosecond (sequencer note above).
- The 0.74 mV difference on a 48 fC pulse in the first kickback bench was not traced.
- The self-triggered benches, the kickback bench at ss, ff and sf and the curves are outside
  CI (`make self-trigger-runs`, `make discriminator-runs`, `make self-trigger-curves`), with
  the results of 2026-12-25 in the note on the servo offset above.
