Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second reading
of the plan and the specification. Every finding below was checked against the plan, the
plan was changed where it held, and the table names the test or run in this project that
covers it. Findings marked "not built yet" belong to parts that stand on
``signoff/pending``.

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
     - sequencer testbench (leaving test mode from every state, ``test`` near a clock edge)
   * - R7
     - The level shifter's worst case is a slow NMOS at 1.08 V against a fast PMOS at 3.6 V.
     - serious
     - Corner sf_m40C_3v6; the shifter's pull-downs are wide and its PMOS weak.
     - rows ``test_mode`` and ``function`` at sf_m40C_3v6
   * - R8
     - The injector's return edge left a servo tail that biased a repeated test.
     - minor
     - ``inj_fire`` drops one clock after HOLD, and TRACK lasts 50 us.
     - sequencer testbench (repeated starts); a repeated injection in one analog run is not
       built yet
   * - R9
     - M1's body at ``vdd`` cut the booster current at ss.
     - minor
     - M1 sits in its own n-well tied to ``in``.
     - row ``enc`` at ss_m40C_3v0
   * - R10
     - Bench inputs applied before ``vdd`` forward-bias the transmission gates' PMOS junctions.
     - minor
     - Analog inputs come with or after ``vdd``; the startup bench ramps them together.
     - bench ``startup``
   * - R11
     - The channel bench was costed too low for about 1000 PSP devices.
     - minor
     - 1 MHz clock and an 80 us run.
     - CI time, in the README
   * - R12
     - The input time constant did not match the booster loop's crossover.
     - minor
     - Restated as about 10 ns.
     - row ``gain``
   * - C1
     - The peak detector's margin was taken with the charger off, where the loop is slow and
       safe. While charging, the charger's gm is a hundred times larger.
     - serious
     - The charger is a 4:1 mirror of a diode that the OTA drives, so the loop is an integrator
       at ``held`` at every current. The bench draws 1, 20 and 65 uA from ``held``.
     - row ``pd_pm`` (worst of the three currents)
   * - C2
     - ``ready`` stayed high for two clocks after a new ``start``, so the tester read the old
       value, and a short ``start`` could be missed while ``ready`` still reported success.
     - serious
     - Four-phase handshake: ``start`` stays high until ``ready``, READY ends when ``start``
       falls, and ``ready`` is low before the next ``start``. Every rising ``start`` also
       toggles a flop clocked by ``start`` itself, so a pulse shorter than a clock is still
       served. Two injections of different charge in one analog run are not built yet.
     - sequencer testbench (repeated starts); row ``handshake`` (bench ``channel``)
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
