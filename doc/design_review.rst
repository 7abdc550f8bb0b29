Design review
=============

Findings R1 to R12 were raised against the plan and C1 to C4 against the plan and the first
cut. They are kept as the plan records them; this repository's history starts with the first
cut, so it cannot show when each was raised. Findings D1 to D11 were raised against the first
cut (schematic with estimated wire loads), each with a case run on it at the corners or at
crossed corners. Findings E1 to E12 were raised against the channel with every row of the
specification met and rgc_core and div_mirror drawn, each with a case of its own (a noisy copy
of the drift bench, the headroom bench at a crossing, a refit of the model to the tester's raw
file, the flow). Findings F1 to F7 were raised against the plan for the discriminator,
self-triggered readout and the supply split, by hand calculation; F2, F3, F5, F6 and F7 are
covered here, F1 and F4 with the supply split and the CI time. The table names the fix and the
test or run in this project that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A Sallen-Key first resistor hung on ``outp`` loads that node, and no sizing gave both
       the gain at ss and a 100 ns peak at tt.
     - serious
     - R_T is the Sallen-Key's first resistor and ``outp`` is the network's input node, sized
       as one third-order network with its parasitics.
     - rows ``gain`` and ``peaking`` (bench ``gain``) at every corner
   * - R2
     - With the servo driving the whole mirror current, the Miller capacitor grew to nanofarads
       and the power-up slew exceeded 200 us.
     - serious
     - Fixed mirror current from the bias block plus a trim of about 2 uA through a 600 kOhm
       rppd. The Miller capacitor is 10 pF.
     - rows ``startup`` and ``servo_pm``
   * - R3
     - The 2 us gate filter inside the servo loop cost the margin at a 40 kHz crossover.
     - serious
     - Crossover between 10 and 25 kHz.
     - row ``servo_pm`` at every corner, which also prints the crossover
   * - R4
     - Both sides of the diverting mirror counted in ENC exceeded their noise budget.
     - serious as a budget
     - An RC between the mirror's input side and its output gate filters the input side and the
       servo.
     - row ``enc``, with the mirror's own contribution printed as ``enc_mirror_e``
   * - R5
     - A short ``start`` let READY end after one clock, and RESET emptied the hold node before
       the tester read it.
     - serious
     - The value stays held (DONE) until the next rising ``start`` or until ``test`` falls.
     - sequencer testbench (short ``start``); bench ``channel``
   * - R6
     - An unsynchronised ``test`` and leaving test mode while tracking could inject -16 fC into
       a live channel or hang the sequencer.
     - serious
     - ``test`` passes two flops and acts only in the idle and end states; the way out is
       through RESET; unused codes decode to RESET.
     - sequencer testbench (leaving test mode from every state, ``test`` near a clock edge);
       row ``sequencer_bench`` (leaving test mode from TRACK and READY around the model); row
       ``sequencer_reset`` (no output unknown after reset from an unknown state)
   * - R7
     - The level shifter's worst case is a slow NMOS at 1.08 V against a fast PMOS at 3.6 V.
     - serious
     - Corner sf_m40C_3v6; the shifter's pull-downs are wide and its PMOS weak.
     - rows ``test_mode`` and ``function`` at sf_m40C_3v6
   * - R8
     - The injector's return edge left a servo tail that biased a repeated test.
     - minor
     - ``inj_fire`` drops one clock after HOLD, and TRACK lasts 50 us.
     - sequencer testbench (repeated starts); rows ``sequencer_bench`` (model) and
       ``tester_transistors`` (transistor front end): two injections of 16 and 8 fC in one run,
       ``vinj_hi`` changed between them, each read at its own ``ready`` within 15 %
   * - R9
     - M1's body at ``vdd`` cut the booster current at ss.
     - minor
     - M1 sits in its own n-well tied to ``in``.
     - row ``enc`` at ss_m40C_3v0
   * - R10
     - Bench inputs applied before ``vdd`` forward-bias the transmission gates' PMOS junctions.
     - minor
     - Analog inputs come with or after ``vdd``; the startup bench ramps them together.
     - bench ``startup`` (inputs with ``vdd``). No bench applies the inputs before ``vdd``, so
       the failing case itself is not shown; the rule stands in the README and the datasheet
   * - R11
     - The channel bench was costed too low for about 1000 PSP devices.
     - minor
     - 1 MHz clock and a 72.5 us run with steps of at most 15 ns and the KLU solver; about 14
       minutes a corner in the CI run of 248228d.
     - CI time, in the README
   * - R12
     - The input time constant did not match the booster loop's crossover.
     - minor
     - Restated as about 10 ns.
     - bench ``model`` prints ``input_time_ns``, the fitted input resistance against the 50 pF
       and the injector (8.6 ns at tt); no transistor bench measures it directly
   * - C1
     - The peak detector's margin was taken with the charger off, where the loop is slow and
       safe. While charging, the charger's gm is a hundred times larger.
     - serious
     - The charger is a 4:1 mirror of a diode that the OTA drives, so the loop is an integrator
       at ``held`` at every current. The bench draws 0.1 to 65 uA from ``held``.
     - row ``pd_pm`` (worst of the seven currents drawn from ``held``, 0.1 to 65 uA)
   * - C2
     - ``ready`` stayed high for two clocks after a new ``start``, so the tester read the old
       value, and a short ``start`` could be missed while ``ready`` still reported success.
     - serious
     - Four-phase handshake: ``start`` stays high until ``ready``, READY ends when ``start``
       falls, and ``ready`` is low before the next ``start``. Every rising ``start`` also
       toggles a flop clocked by ``start`` itself, so a pulse shorter than a clock is still
       served.
     - sequencer testbench (repeated starts); row ``handshake`` (bench ``channel``); rows
       ``sequencer_bench`` and ``tester_transistors``, whose tester checks the four-phase
       handshake over two injections
   * - C3
     - The startup figure passed a channel stuck at a rail, because a rail also settles.
     - serious
     - The startup bench fails unless the final baseline is within 5 mV of ``vref`` and a
       16 fC pulse at the end of the same run reads 8 to 16 mV/fC.
     - row ``startup``
   * - C4
     - Normal-mode ``pd_reset`` passed two flops, so a 500 ns reset between clock edges was
       lost and a long one released microseconds late.
     - serious
     - ``pd_reset_ext`` reaches ``pd_reset`` through gating only. The enable changes in RESET
       or IDLE.
     - sequencer testbench (500 ns reset between edges); row ``external_reset``, and the rows
       ``function`` and ``function_typical``, whose first event only that reset clears
   * - D1
     - At ff, 85 C the peak detector's charger still delivered 6 nA with ``held`` 30 mV above
       ``in``, so ``held`` crept 45 mV over TRACK and events under about 4 fC read the creep.
     - serious
     - The load mirror pulls the charger gate to within 0.1 V of ``vdd``, a 0.4 uA pull-up
       sets a current threshold for the charger, the charger is 1.5 um long and the hold
       capacitor is 6 pF.
     - row ``pd_drift`` (bench ``pd_drift``) at every corner; rows ``test_mode`` and
       ``function``
   * - D2
     - The channel bench read ``held`` against its own level before each pulse, which turned the
       creep into a 30.8 % test-mode error and 8.13 mV/fC at ff.
     - serious
     - ``held`` is read against the shaper baseline, averaged from 1 us to 0.1 us before the
       event or the injection.
     - ``tests/test_figures.py`` (a creeping ``held``); rows ``function`` and ``test_mode``
   * - D3
     - The sequencer let the detector track an idle baseline for all 50 us of TRACK.
     - serious with D1
     - ``pd_reset`` stays asserted through TRACK but for its last clock.
     - sequencer testbench (49 clocks in reset, one tracking clock before FIRE); bench ``channel``
   * - D4
     - The injection figure took the internal pulse for the bench pulse when it was the larger,
       reading 0 %.
     - serious
     - The bench pulse's search ends before the injection (now at 1.3 us).
     - ``tests/test_figures.py`` (internal pulse 1.2 and 0.8 times the bench pulse); row
       ``inject`` over 10 samples a corner
   * - D5
     - The figure functions had no known-answer tests, so a doubled gain or a halved ENC passed.
     - serious
     - Known-answer tests for gain, noise, leak, inject, channel, startup and supply on
       synthetic raw files. A doubled gain, a doubled gain per electron, an inverted test-mode
       error or leakage ratio, a doubled ramp, an unbounded injection search, a reading against
       the pre-pulse level and a swapped ``ready`` edge each fail one.
     - ``tests/test_figures.py``, ``tests/cases/make_figure_cases.py``
   * - D6
     - The shot-noise resistor had ``temper`` in its value and made no noise (about 270 e-).
     - minor in size
     - A fixed value held at 27 C with its own ``temp``, so 4kT/R equals 2qI at every corner;
       ``post.noise`` fails when a named source is absent.
     - bench ``noise`` prints ``enc_shot_e``; ``tests/test_figures.py`` (a raw file without it)
   * - D7
     - At ss, -40 C the ``in`` source had 46 mV of saturation margin and the peak detector's
       tail was out of saturation.
     - minor
     - MS and its replicas widened to 16 um / 2 um, RS and its replicas at 0.3 V of
       degeneration, the detector's tail at W/L 20 with its bias string reworked.
     - row ``headroom`` (bench ``headroom``) at every corner
   * - D8
     - The peak-detector loop had 38 degrees at 0.2 uA of charger current at ss and sf.
     - minor
     - Compensated by the 6 pF hold capacitor; the margin holds from 0.1 to 65 uA.
     - row ``pd_pm``, with 0.1, 0.2, 0.4, 1, 5, 20 and 65 uA drawn from ``held``
   * - D9
     - Both planted faults reran the 18 to 40 minute channel transient, half of CI.
     - serious for CI
     - The servo fault is aimed at row ``gain``, the sequencer fault at row ``sequencer_bench``
       (the tester bench around the model, about 90 s), the model fault at the model's own gain
       row and the layout fault at LVS of div_mirror. No fault reruns the channel.
     - CI time, in the README
   * - D10
     - The channel deck included the kit's cell SPICE by an absolute path.
     - minor
     - ``make sequencer`` links it into ``build/sequencer`` from ``PDK_ROOT``.
     - benches ``channel`` and ``startup``
   * - D11
     - A 1 mV, 2 ns step on ``vdd`` gives about 480 mV at the shaper output (48 fC per mV),
       because ``in`` sits one V_SG of the booster below ``vdd``.
     - serious for a product, beyond the specification
     - Measured and printed with no limit. Moving the input stage's reference off ``vdd`` would
       change the architecture, which needs its own review, so it is not changed.
     - bench ``supply`` (``step_fc_per_mv``, printed at tt), ``doc/design_notes.md``
   * - E1
     - ``ready`` fell on the third clock edge after ``start`` fell. The bench dropped ``start``
       0.35 us after an edge (2.65 us); just after an edge the release took 3 us and clock-to-q.
     - serious
     - A set-only flop clocked by the fall of ``start`` gates ``ready`` off at once. It is held
       clear while READY is not decoded, so a ``start`` raised again before the state machine
       leaves READY cannot raise ``ready`` again.
     - sequencer testbench (``start`` falling 1, 2, 500 and 999 ns after an edge, ``ready``
       low within 50 ns, and ``start`` low and high again within READY); row ``handshake``
       (bench ``channel``, ``start`` falling 2 ns after an edge); ``tests/test_sequencer.py``
       (the old release fails the testbench)
   * - E2
     - The ``in`` source had 26.8 mV of saturation margin at ff, 85 C, 3.0 V with wcs passives
       (extracted core).
     - serious
     - MS at W/L 48 (48 um / 1 um) with MPR, MPF and MPC scaled alike; RS kept; rgc_core
       redrawn. 125.7 mV at that crossing; ENC rose by about 60 e- at tt.
     - row ``headroom`` at every corner; crossing runs in ``doc/design_notes.md``
       (``make crossings``)
   * - E3
     - rgc_core's own bench carried a stale copy of the bias replica and of the shaper input,
       so M1 ran at 12 to 13 uA.
     - serious
     - The bench includes the real ``bias`` and ``shaper`` netlists; M1 runs at 10.45 uA at tt.
       No other bench carries a copy of a cell.
     - row ``rgc_loop`` (``signoff/rgc_core.toml``)
   * - E4
     - Both normal-mode events of the channel bench were 16 fC, so a reset that failed still
       passed ``function``.
     - minor
     - The first event carries 32 fC; a reset that fails leaves the second reading about twice
       its charge, outside 8 to 16 mV/fC.
     - rows ``function`` and ``function_typical`` (bench ``channel``)
   * - E5
     - The model read the tester's injections 6 to 7 % high: its plate moved 0.1 V in about
       0.1 ns onto the 50 pF input, where reltol 1e-4 accepts several fC.
     - serious
     - The plate has a node of its own with ``plate_time`` (fitted, 0.39 ns at tt), the model
       decks run at reltol 1e-6, the tester judges the model at 2 %, and the model bench
       compares the compiled model with its own equations integrated in Python.
     - row ``sequencer_bench`` (tester at 2 % around the model); row ``model_equations`` (1 %)
   * - E6
     - Nine of the model's 30 parameters kept their defaults, and the shaper's gain was one
       straight line, so INL was met by construction.
     - serious
     - Every parameter now comes from a block bench at its corner and ``easel.model`` fails
       when one does not. The shaper's curvature comes from its DC sweep. The transistor INL
       at tt is a make target.
     - rows ``model_gain``, ``inl`` and ``model_equations``; ``make transistor-inl``
       (``doc/design_notes.md``)
   * - E7
     - With the shaper's noise on the baseline the detector held 9 to 12 mV more after 2 to
       50 us of tracking; one test-mode reading spreads by about 3 % rms.
     - serious for the product
     - A noisy drift case from a seeded record sized from ``.noise``; the datasheet gives the
       held noise and the spread of one reading; the tester averages eight readings.
     - row ``drift_noise_applied`` (bench ``pd_drift_noise`` prints the held rise);
       ``tests/test_tester.py`` (averaging)
   * - E8
     - Review rows whose test did not show them: R12, C1 and R10.
     - minor
     - R12 has a printed figure, C1's row text names the seven currents, and R10 says what is
       not shown.
     - this table
   * - E9
     - Tests that restated the code under test.
     - minor
     - The INL case has a hand value only, the sequencer test also runs two broken copies of
       the RTL that must fail, the tester harness averages readings with a known spread, and
       the ENC tests integrate textbook noise bandwidths.
     - ``tests/test_model.py``, ``tests/test_sequencer.py``, ``tests/test_tester.py``,
       ``tests/test_enc.py``
   * - E10
     - The flow's hold slack (0.097 ns) was its repair margin less routing.
     - minor
     - ``HOLD_SLACK_MARGIN`` of 0.2 ns.
     - row ``flow_hold`` (0.2014 ns)
   * - E11
     - The shot resistor's ``temp=27`` made the thermal noise of 54 C in ngspice-45.
     - minor
     - ``temp=0``, which gives 27 C at every circuit temperature, so 4kT/R is 2qI.
     - ``tests/test_shot_noise.py`` (the bench's own line at -40, 27 and 85 C, and the
       ``temp=27`` case reading 4.4 % high)
   * - E12
     - A newcomer found no set-up section, a wrong path to the table, no figures for the drawn
       blocks and ``make`` writing ``/.xschem`` with an empty HOME.
     - minor
     - A set-up section with the variables and defaults, the table's path, the drawn blocks'
       rows, the meaning of an empty pending list, xschem's home in ``build/``, and the state
       table mended.
     - README; ``bash .ci/run`` with an empty HOME
   * - F2
     - In ARMED the detector tracked without limit: at ff, 85 C it drifts 0.68 nA on 11 pF, so a
       2 fC event after 1 ms reads 3.5 to 5.6 fC.
     - serious
     - The detector stays in reset while ARMED and ``hit_latch`` releases it through gating
       only, with no clock in the path.
     - row ``self_trigger_held`` (bench ``self_trigger``, ``pd_reset`` checked high over ARMED,
       held within 2 % of a normal-mode twin); ``make self-trigger-runs`` (an event 39 us late
       in ARMED at ff_85C_3v6, recorded in ``doc/design_notes.md``); row
       ``self_trigger_release`` (hit to the detector's reset)
   * - F3
     - A toggle capture kept a hit from RESET and cancelled two hits within one clock.
     - serious
     - ``hit_latch`` only sets and is cleared from a registered decode from RESET until ARMED.
     - row ``sequencer_testbench`` (hit in RESET and SETTLE, two hits in one clock, chatter);
       fault ``hit_toggle_capture`` (a toggle capture fails it)
   * - F5
     - With ν0 of about 4.8 MHz, 5σ gives 18 Hz of noise triggers, and a pixel 6 mV low fires at
       about 2 kHz.
     - minor
     - 1 Hz needs 5.5σ; the threshold printed includes the discriminator's offset.
     - bench ``noise`` (``trigger_threshold_e``, from .noise, an estimate); the datasheet's
       noise-trigger curve
   * - F6
     - ``test`` raised in ARMED with no event never left ARMED.
     - minor
     - ``test`` and ``self_trig`` act in IDLE, ARMED and READY, through RESET.
     - row ``sequencer_testbench`` (``test`` raised in ARMED, ``self_trig`` dropped in every
       state)
   * - F7
     - After a 320 fC overload the baseline was 10 to 17 mV low when ARMED returned 10 us later.
     - minor
     - SETTLE (20 us) before ARMED; the datasheet gives the next event's error against the wait.
     - ``make self-trigger-runs`` (a 16 fC event at the first ARMED after a 320 fC overload,
       at tt, recorded in ``doc/design_notes.md``); ``make self-trigger-curves`` (error against
       the wait, ideal gating)
   * - G1
     - With mismatch the servo offset put the baseline 66 mV from ``vref``, the detector's
       reset level, and held read 15.2 % high at ss.
     - serious
     - Servo load degenerated, load and pair enlarged.
     - rows ``inject_held``, ``baseline_offset``, ``held_small_charge``
