# csa design failures

## Decay constant

We first ran the reset tail at the full 0.35 nA reference (diode and tail both 1u/4u). At tt the csa bench gave decay_us_31pa = 8.41, decay_us_200pa = 8.19 and decay_us_1na = 7.45, so the 1 nA case fell under the 8 us floor. The weak-inversion pair gives more gm than our estimate of n, and at 1 nA the slow loop's zero moves up and shortens the tail of the decay.

We then scaled the tail to 0.8 of the reference (diode 1.25u/4u) and doubled the hold capacitor to 2 pF. The csa bench now gives 10.58, 10.35 and 9.71 us at tt and 9.81, 9.66 and 9.20 us at fast_hot, but 13.61, 13.34 and 12.16 us at slow_cold, above the 12 us ceiling. At ss and -40 C the pair's gm falls by more than the Ut scaling predicts, and the wcs cap corner adds 10% to Cf. The spread from the slowest to the fastest case is 1.48, just inside the window's 1.5, so a tail ratio near 0.9 should land all nine cases between about 8.1 and 12.0 us.

We did not run that attempt, because the slow_cold figure was the bench's and not the pair's. The csa bench starts its transient from the last point of a dc sweep through `.ic`, and ngspice substitutes the input node's voltage with six digits. Up to 5 uV lost at `in` comes back at the output as a step of up to 1.3 mV (14 pF of input against Cf), which then decays through the run and is measured with the 2000 e- step. Its sign follows the rounding, so it lengthened the decay at slow_cold and shortened it at tt and fast_hot, and all the figures above carry it. The bench now passes the rounding residue in a second parameter. With the first-cut core unchanged, a shortened copy of the csa bench (one leakage a run, 80 us, schematic) then gave:

| leakage | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 31 pA | 12.08 us | 10.84 us | 12.50 us |
| 200 pA | 11.95 us | 10.58 us | 12.32 us |
| 1 nA | 11.03 us | 9.73 us | 11.64 us |

At slow_cold the pair gives 5.1 nS against 4.1 nS at tt and 3.6 nS at fast_hot, as a weak-inversion pair on a fixed tail should, and the cap corners take back part of that through Cf. So the cold corner is the fast one, and tt and fast_hot missed the 12 us ceiling instead.

The standing source of the next section adds about 155 pA to the compensation's current, which strengthens the slow loop and shortens the decay by about 12%. With it we set the tail to 0.78 of the reference (diode 1.28u/4u), which centres the nine cases in the window (csa bench, `signoff sim` at each corner, schematic, work tree at f7fa830 with the bench fix):

| leakage | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 31 pA | 10.81 us | 9.64 us | 11.20 us |
| 200 pA | 10.66 us | 9.48 us | 10.90 us |
| 1 nA | 10.13 us | 8.88 us | 10.38 us |

Mismatch still moves the decay by about 10% at one sigma. Six fixed-seed samples of the csa bench at tt give 9.38 to 12.03 us at 31 pA and 8.63 to 10.96 us at 1 nA (schematic, work tree at ab7107c), so one sample passes the ceiling by 0.03 us at tt, and at fast_hot more would. The tail's own mirror (1.28u/4u against 1u/4u, about 5 mV of threshold mismatch at one sigma) and the reset mirror (1u/2u) carry most of it. Larger devices there load the reset tail's diode node, which already limits the start-up, and the reset mirror's node, which adds lag in the reset loop, so we left them for the power-up work, which changes the tail's mirror anyway. Our decay rows run without mismatch.

## Step linearity in the csa bench

The csa bench read the 8000 e- step 1.0 to 2.0% off four times the 2000 e- step, while the channel's linearity row read 0.02% of full scale. The cause is the same rounding step at the start of the transient. At slow_cold it still fell by about 0.08 mV between the baseline window and the 2000 e- step's minimum, 1.4% of the 5.6 mV step, while by the 8000 e- step at 100 us it had died out. It also left 0.84 mV of drift before the first step at tt. With the residue passed on, the bench reads linearity_8000e_pct = 0.10, 0.05 and 0.14 at tt, slow_cold and fast_hot, and amp_drift_mv_200pa = 0.10, 0.07 and 0.16 mV, so the channel's row was the right one.

## Reset under mismatch

The compensation transistor can only sink. With the first-cut pair (1u/0.45u) and mirror (0.5u/1u) the pair's offset current of either sign reaches a large part of the tail, and at -40 C it exceeds the 31 pA leakage. In our own seeded runs of the csa alone at slow_cold and -40 C (dc sweep, mos_ss_mismatch, seeds 1 to 6), three of six samples ended with the compensation off and the csa output 156 to 185 mV above vref.

Our row `reset_offset` on the whole channel (reset_offset bench, slow_cold, -40 C, six fixed-seed samples, schematic) fails on the first-cut core. It reads 6.94, 7.26, 21.13, -6.36 and -6.12 mV in samples 1 to 4 and 6, and sample 5 finds no operating point with the csa output near vref.

We took both fixes that the channel architecture names under Continuous reset, in part each. A PMOS of 1u/4u on the slow loop's tail diode sources about 155 pA into `in` at all three corners, and the pair (2u/2u) and mirror (1u/2u) were enlarged to bring the offset current to about 30 pA at one sigma. The slow transconductor sets the output's offset from vref, so its pair went to 2u/4u and its mirror to 1u/8u. In the same seeded runs (seeds 1 to 12) the compensation then carries 130 to 258 pA and the output sits within 8 mV of vref. Our row `reset_offset` on the whole channel gives:

| sample | 1 | 2 | 3 | 4 | 5 | 6 |
| --- | --- | --- | --- | --- | --- | --- |
| offset from vref | -2.50 mV | -5.20 mV | -5.30 mV | 6.72 mV | -3.99 mV | 7.51 mV |

(reset_offset bench, slow_cold, -40 C, six fixed-seed samples, schematic, work tree at f7fa830.) The standing current's shot noise and the compensation's extra current raise the ENC from 186.7 to 194.6 e- at tt and 27 C, and to 253.5 e- at slow_cold and 85 C, which was the worst case at 246.8 (enc bench, schematic). The reset loop's margin at slow_cold and 85 C went from 85.3 to 81.3 degrees (loop bench, schematic).

The standing source works against the start-up, where only the reset loops pull `in` down from vdd. At fast_hot and -40 C the startup bench's csa output is still 49 mV from vref at the end of its 400 us run, where the first cut reached it at 391 us. The planned pull-down of the power-up interval carries microamperes and makes this difference small.

## Operating point

ngspice finds no direct operating point of the channel (gmin and source stepping both fail), and its fallback, a short transient, stops with `in` above vdd and the sink filters half charged. The benches then measured a dead channel, for example a 1055 mV "peak" in the first pulse run at tt.

We found three things that work together. A bench transconductance from the csa output back into `in` (the operating-point aid in the bench fixture) lets Newton converge, and with a smooth dead zone of 100 mV it carries under 10 fA at the solution, so the point is the transistors' own. A gmin of 1e-15 S is needed at -40 C, where the leakage and the reset tail are tens of pA and the default 1 pS on every junction distorts them. Even so, convergence turns on small changes (pt code 0 at 27 C failed where code 8 passed), so every bench retries with three other aid and gmin settings until the csa output sits inside the dead zone, and fails if none does. Every bench then checks that the output does not drift in the microsecond before its event.

The fast-charge comparators across the two gate filters also broke the operating point on their own, before the aid existed. They are left out of the csa for now (the helper subcircuits stay in the file).

## Noise from the bias network

The first enc run at tt gave 421 e- (enc bench, tt, 27 C), over the 300 e- limit. The noise summary put two thirds of the output noise in the bias block and most of the rest in the csa's own bias branches (the cascode replica, its resistors and the reference diode). Only the bleed and load gates were filtered, while the PMOS cascode gate and the buffer's current source took the bias noise straight. Noise on the cascode gate moves the input transistor's drain, and noise in the buffer's current adds directly to the shaper's input. We put both gates behind 1 MOhm and 9 pF (18 kHz). The enc bench then gave 189 e- at 27 C and 246 e- at 85 C at tt, which meets the limit and the 200 e- stretch row at tt.

## Bench time and the order of its cases

The csa bench ran its three leakages one after another in one deck, each with a 2 ns print step and so a 2 ns largest step, which took 418 to 503 s a corner (the fresh-clone run of 29fc17a, extracted core) in each of the two configurations, though the channel's rows read only the decay at 31 pA and 1 nA and the core's row only the step at 200 pA. The deck is now split: `csa_decay.sp` runs 31 pA and 1 nA for the channel, `csa_step.sp` runs 200 pA for the core, and `csa.sp` all three for `make crossings`. The decay-only cases end at 95 us, before the 8000 e- step.

Run alone, the 1 nA case at tt read 9.364 us after the 31 pA case, against 9.334 us after the 200 pA case in the old deck. The `.ic` values that seed the dc sweep were still those the previous case had left, so each case now resets them to their starting guesses, and the 1 nA case then read 9.334 us again.

A 20 ns largest step brought each run to 17 to 19 s (core) with the step within 0.1% of the 2 ns runs (5.91, 5.43 and 6.47 mV against 5.907, 5.426 and 6.468 mV). The decay figures move more, and not in one direction with the step, which we read as the measurement's own sensitivity to the time points near its 50% and 20% crossings. `signoff sim`, extracted core, work tree over 9f11f9e:

| step | tt, 31 pA | tt, 1 nA | slow_cold, 1 nA | fast_hot, 31 pA | fast_hot, 1 nA |
|---|---|---|---|---|---|
| 2 ns (before) | 9.996 us | 9.334 us | 8.091 us | 10.373 us | 9.810 us |
| 5 ns | 9.971 us | 9.505 us | | | |
| 10 ns | 10.027 us | 9.409 us | 8.069 us | 10.496 us | 9.856 us |
| 20 ns (now) | 9.818 us | 9.279 us | 8.124 us | 10.446 us | 9.845 us |

The slow corner's 1 nA decay, nearest its 8 us floor, stays over it at every step.
