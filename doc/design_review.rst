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

The revised plan added a power-up interval to the bias block. One reviewer worked its cases by
hand from the first-cut netlists and found the five below. The power-up path is built after the
model and the datasheet, so none of these fixes is in the cells yet, each case stands as not
built, and the power-up path is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R7
     - A reset tail boosted to 2 uA makes the pair a 67 kOhm resistor across Cf. The reset loop
       becomes a double integrator with 5 to 9 degrees of margin over 2 to 20 pF and
       limit-cycles.
     - high
     - A separate pull-down on ``in`` acts only while ``in`` sits above its operating point and
       turns off before the loop is linear. The pair's boost stays near 20 nA.
     - Not built yet. ``loop`` bench with the boost held on, at 2, 10 and 20 pF at slow_cold
       and fast_hot, and ``startup`` bench showing ``in`` settle without ringing.
   * - R8
     - With the reset pair and the slow loop both boosted, the compensation current settles to
       the difference of the two pairs' offsets (about 45 nA of either sign), not to the leakage,
       and needs milliseconds to recover.
     - high
     - The pair returns to its normal tail a few microseconds before the interval ends, so the
       compensation settles against it. Only a small switched part of the hold capacitor may
       run fast.
     - Not built yet. ``startup`` bench with six mismatch samples at -40 and 85 C.
   * - R9
     - The bleed reference node has about 207 kOhm, so a bypassed filter resistor still leaves
       6 us on its 30 pF. The bleed ends the interval 80 uA short and the csa output sits on a
       rail for about 0.4 ms.
     - high
     - The filter charges from a copy of the reference at ten times the current and a tenth of
       the degeneration, then finishes on the true reference, with the gate within 10 mV at
       release.
     - Not built yet. ``startup`` bench prints each gate's distance from its final value at
       release, at every corner.
   * - R10
     - On a 1 ms ramp at slow_cold the interval ends with a quarter of the ramp left. Keeping
       ``in`` with vdd then needs 0.57 nA through Cf and Ctest, more than the 0.35 nA pair, so
       the csa output rails for 140 to 250 us after the ramp.
     - high
     - The timer is held in reset while vdd rises faster than about 0.3 V/ms.
     - Not built yet. ``startup`` bench's own case on a 1 ms ramp at slow_cold.
   * - R11
     - The reset tail's diode node (about 40 fF at 0.3 nA) recovers with 3.5 us at -40 C, so the
       reset current settles 23 to 25 us after the ramp, past the 20 us of the start-up row.
     - medium
     - The diode runs at ten times its current and is scaled down at the tail device, its node
       is released early in the interval, and the timer is budgeted at slow_cold.
     - Not built yet. ``startup`` bench prints the reset tail's settling at slow_cold.
