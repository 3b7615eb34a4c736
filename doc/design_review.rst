Design review
=============

Before design work the channel plan was reviewed by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults they could show. A second review
of the plan added five more cases. Each row names the run in this project that covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A weak-inversion reset pair holds the 1 nA leakage at 85 C only by going out of balance,
       so the csa output leaves its headroom and the decay follows the leakage.
     - high
     - A separate compensation transistor carries the leakage, held by a slow loop on its gate
       capacitor and rated for 4 nA.
     - ``csa`` bench prints the decay constant at 31 pA, 200 pA and 1 nA; ``gain`` and
       ``peaking`` rows at 85 C.
   * - R2
     - With the network ordered buffer, Rs, Cs every trim switch sits near 2.2 V and stays off at
       slow_cold, so pt moves only Rf.
     - high
     - The network is ordered buffer, Cs, Rs, switch, so every switch sits at the virtual ground
       near vref.
     - ``shaper`` bench prints both time constants at pt 0 and 15 and the switch on-resistance
       at every corner; ``trim`` bench prints the peak and gain at pt 0 and 15.
   * - R3
     - A gain code on Cs alone moves the gain by half a step and moves the peak.
     - high
     - Binary-weighted Cs-Rs branches of equal time constant, gain range 0.82 to 1.18, pt range
       0.70 to 1.30.
     - ``trim`` bench prints gain and peaking at codes 0, 8 and 15; the trim procedure's tests.
   * - R4
     - Reference noise through the 330 uA bleed and load sinks, at a current gain near 60, puts
       the white ENC near 600 to 800 e-.
     - high
     - The sink gates are low-passed below 5 kHz and the sinks degenerated.
     - ``enc`` bench prints the share of the input transistor, the bleed and the load in the
       output noise. At tt the sinks give 19% of the input's share, over the 10% asked for, and
       the case stays on the pending list.
   * - R5
     - ngspice gives an independent current source no noise, so the leakage's shot noise would
       be missing.
     - medium
     - The bench detector makes the shot noise with a noise-only branch.
     - ``tests/test_shot_noise.py``: 48 e- at 200 pA and 1 us through a noiseless CR-RC.
   * - R6
     - The reset loop's phase margin had no bench.
     - medium
     - A second break between the csa output and the reset pair's sensing gate.
     - ``loop`` bench prints ``reset_pm_deg`` at -40, 27 and 85 C.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - The 32 us filter on the sink gates keeps the preamplifier's 330 uA off for over 100 us
       after a supply ramp, while a start-up measured at the bias outputs still passes.
     - high
     - ``settle_us`` now waits for the references, the reset tail, the bleed and load sink
       currents, the supply current and the csa output. The power-up path that would meet it is
       not built yet, so the start-up row is pending.
     - ``startup`` bench at -40 C at every corner.
   * - S2
     - A strong-inversion reset pair at 1 nA needs a channel near 1 mm long, whose gate
       capacitance makes it twenty times too slow for a 10 us decay.
     - high
     - The pair and its mirror run in weak inversion with 2 um channels and a tail near 0.35 nA.
     - ``csa`` bench decay constants, held by our rows ``reset_decay_31pa`` and
       ``reset_decay_1na``; ``loop`` bench ``reset_pm_deg``.
   * - S3
     - The substrate capacitance of megohm rppd gain branches stretches their time constant, so
       the gain steps are uneven and leave a gap near code 8.
     - high
     - The network runs at about a sixth of the planned impedance (42 units of 0.73 pF), every
       branch is built from equal units, and every unit's rppd string is six segments, so its
       substrate capacitance is spread along it.
     - ``shaper`` bench prints the gain step from code 7 to 8, held by our row ``gain_step``.
   * - S4
     - The input transistor's source is at vdd while the bench detector returns to ground, so
       supply noise enters as signal and the bench can't see it.
     - high
     - The detector's AC return is decoupled to vdd, and every bench connects it so. The port
       table states the supply noise limit.
     - Every channel bench; the supply noise limit is derived in the datasheet.
   * - S5
     - Unused gain branches switched to vref send signal current into a pin that is specified
       to drive gates only.
     - medium
     - The Rs end of an unused branch is switched to vss. Cs blocks DC, so no current flows.
     - ``shaper`` bench at gain codes 0 and 15.

Third review
------------

The revised plan added a power-up interval to the bias block, and one reviewer worked its cases by
hand from the first-cut netlists. The power-up path is now built, in the bias block (the interval's
timers, the kick, the replica and slow-boost currents), in csa_bias (the filter bypasses and the
bleed follower) and in the csa (the state detectors, the pull-down, the tail and slow-loop boosts,
the sdiode pull-down and the vcomp replica). The start-up failure note records how it got there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Covering run
   * - R7
     - A reset tail boosted to 2 uA makes the pair a 67 kOhm resistor across Cf. The reset loop
       becomes a double integrator with 5 to 9 degrees of margin over 2 to 20 pF and
       limit-cycles.
     - high
     - A pull-down on ``in`` of 2 uA that flows only while the input transistor is off (its drain
       ``n1`` low), and 0.3 uA faded out by a PMOS pair as the csa output rises. The pair's tail
       boost is about 10 nA. 20 nA made the output dip by 30 mV when it ended.
     - ``loop`` bench, reset loop held in the boost phase (our row reset_boosted_margin); the
       ``startup`` bench counts the pull-down's firings.
   * - R8
     - With the reset pair and the slow loop both boosted, the compensation current settles to
       the difference of the two pairs' offsets, not to the leakage.
     - high
     - The slow loop is never boosted during the interval. vcomp is preset from a replica
       instead (R12, R14), and the slow loop's boost comes only after the hand-over, in a window
       of about 100 us, and only while the output sits low (R16).
     - ``startup`` bench with six mismatch samples at slow_cold and -40 C (our row
       startup_mismatch). Mismatch at 85 C is not run.
   * - R9
     - The bleed reference node has about 207 kOhm, so a bypassed filter resistor still leaves
       6 us on its 30 pF.
     - high
     - A follower of the reference (40 uA tail, 80u/2u mirror) charges the bleed filter early
       in the interval, and the bypass across the filter resistor finishes it on the true
       reference.
     - ``startup`` bench prints each gate's distance from its final value at the hand-over
       (handover_vbleed_mv and the others).
   * - R10
     - On a 1 ms ramp at slow_cold the interval ends while vdd still rises.
     - high
     - The interval is held by the csa's state (R13), not by the supply's slope.
     - ``startup_slow_ramp`` bench (our row startup_slow_ramp).
   * - R11
     - The reset tail's diode node recovers with 3.5 us at -40 C.
     - medium
     - The bias block sends ten times the old reference, the csa's diode is ten times wider, and
       twenty more tail units kick the node early in the interval. The kick and the replica's
       units are switched at their gates, since a drain switch lifted the tail's gate at the
       hand-over.
     - ``startup`` bench prints settle_reset_us at every corner.

Fourth review
-------------

A second reviewer read the built cells and worked the power-up path by hand. R12 came first, and
the five after it on the way to the start-up row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Covering run
   * - R12
     - vcomp starts at 0 V after a ramp, so the csa output sits outside its window for
       milliseconds.
     - high
     - vcomp is connected during the interval to a diode-connected replica of the compensation
       transistor, and lifted from 0 V early in the interval.
     - ``startup`` bench prints handover_vcomp_mv and settle_amp_us at every corner.
   * - R13
     - A supply-slope hold would release the interval about 90 us after a fast ramp.
     - high
     - No slope detector. hold is high while the csa output is more than about 0.2 V under or
       0.15 V over vref, or the input transistor is off.
     - ``startup`` and ``startup_slow_ramp`` benches print interval_start_us.
   * - R14
     - A replica at the standing current can't set vcomp in time.
     - high
     - The replica is 400 times the compensation's W/L in fingers as narrow as it, fed 84 units
       of the tail's current. In wide fingers it set vcomp 28 mV low.
     - ``startup`` bench, handover_vcomp_mv, nominal and in six mismatch samples.
   * - R15
     - A 10 mV hand-back on the load gate leaves the load 4% off for 30 us.
     - high
     - The load gate is bypassed onto its own reference node for the whole interval, the bleed
       gate after its follower.
     - ``startup`` bench, handover_vload_mv and handover_vbleed_mv.
   * - R16
     - At 85 C the normal pair can't carry the leakage left to it after the hand-over, and the
       pull-down would fire again and again.
     - high
     - A window of about 100 us after the interval feeds 4 tail units to the slow loop while a
       detector sees the output some 3 nkT/q under vref, and adds about 3 nA to the reset tail
       meanwhile.
     - ``startup_hot`` bench at fast_hot and 85 C over 3 ms (our rows startup_hot and
       startup_hot_pulldown). The run at tt and 27 C is not made.
   * - R17
     - sdiode starts at vdd and takes about 40 us to come down.
     - high
     - About 5 nA pull it down early in the interval, and its diode now runs at four times the
       slow-loop tail's current in 1 um fingers, so it settles before the hand-over.
     - ``startup`` bench, handover_sdiode_mv.

Fifth review
------------

A fresh reviewer read the built power-up path (29fc17a) against the netlists and the runs of a
fresh-clone CI run, and a second one read the revised plan. Two of their cases concern the benches
and the sign-off rather than the circuit, and they are built. The others (R18 to R20 and R23 to
R26) concern the start-up and overload paths of the channel and stay open until those are
mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Covering run
   * - R21
     - The overload bench's transient solved its own operating point under KLU and other
       tolerances than the ladder's ``op``, fell back to ngspice's transient operating point and
       started as after a power-up (csa output 1.70 V, vcomp 15 mV, ``in`` at vdd at tt), so no
       corner gave a figure.
     - high (bench)
     - The options stand in the netlist and nothing lies between the ladder's ``op`` and the
       transient, so the transient starts from the checked point. Its first point is checked
       against it, and a miss names the quantity and its value. The pulse, self-test, supply
       and reset offset benches run their one transient as the ladder's own analysis and judge
       its first point. The power-up aid no longer holds the far-low detector's drain at 0 V,
       0.55 V under its own level, from where it drifted for over 10 us.
     - ``overload`` bench at every corner in the fresh-clone CI run of 06be035, which gave
       2289, 3207 and 1057 us at tt, slow_cold and fast_hot (overload_recovery, pending).
   * - R22
     - The fresh-clone CI run of 29fc17a took 5767 s against an aim of 30 minutes. The loop
       bench solved nine operating points a run by gmin stepping, every pulse run two, and runs
       that no row judges were part of the sign-off.
     - high (process)
     - The command benches solve the channel's operating point once for each supply,
       temperature and pair of codes of a run and give it to their later decks as .nodeset
       lines. The loop bench is a command bench that does so for its normal and boosted points
       and switches its probes with ``alter``. A deck that a run of the sign-off has already
       finished, the same in its text and included files, takes that run's log and tables.
       That shares the tester's readings between the temperatures and benches of a corner,
       and the loop, trim and enc runs that repeat another row's run (a corner with no
       temperature given and the same corner at its own temperature) take it whole. Pulse runs take 20 ns steps at most, the csa's leakage runs 20 ns, and the
       overload run 100 ns around the pulse and 1 us after it. The code-range ends moved to
       ``make code-ranges``, the overload run without the pull-down to ``make
       overload-comparison``, and each configuration's csa bench runs only the leakages its
       rows read. Both configurations run at once. No row, corner, temperature or sample was
       dropped.
     - ``.ci/run`` prints its wall time and the sum of the run times. The fresh-clone CI runs
       of 06be035 and 0e86e5e took 1775 s and 1732 s with 12519 s and 12388 s of run times,
       against 4711 s and 29396 s at 29fc17a on the same machine in the same session.
