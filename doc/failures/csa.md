# csa design failures

## Decay constant

We first ran the reset tail at the full 0.35 nA reference (diode and tail both 1u/4u). At tt the csa bench gave decay_us_31pa = 8.41, decay_us_200pa = 8.19 and decay_us_1na = 7.45, so the 1 nA case fell under the 8 us floor. The weak-inversion pair gives more gm than our estimate of n, and at 1 nA the slow loop's zero moves up and shortens the tail of the decay.

We then scaled the tail to 0.8 of the reference (diode 1.25u/4u) and doubled the hold capacitor to 2 pF. The csa bench now gives 10.58, 10.35 and 9.71 us at tt and 9.81, 9.66 and 9.20 us at fast_hot, but 13.61, 13.34 and 12.16 us at slow_cold, above the 12 us ceiling. At ss and -40 C the pair's gm falls by more than the Ut scaling predicts, and the wcs cap corner adds 10% to Cf. The spread from the slowest to the fastest case is 1.48, just inside the window's 1.5, so a tail ratio near 0.9 should land all nine cases between about 8.1 and 12.0 us. That is the next attempt and it is not run yet.

## Operating point

ngspice finds no direct operating point of the channel (gmin and source stepping both fail), and its fallback, a short transient, stops with `in` above vdd and the sink filters half charged. The benches then measured a dead channel, for example a 1055 mV "peak" in the first pulse run at tt.

We found three things that work together. A bench transconductance from the csa output back into `in` (the operating-point aid in the bench fixture) lets Newton converge, and with a smooth dead zone of 100 mV it carries under 10 fA at the solution, so the point is the transistors' own. A gmin of 1e-15 S is needed at -40 C, where the leakage and the reset tail are tens of pA and the default 1 pS on every junction distorts them. Even so, convergence turns on small changes (pt code 0 at 27 C failed where code 8 passed), so every bench retries with three other aid and gmin settings until the csa output sits inside the dead zone, and fails if none does. Every bench then checks that the output does not drift in the microsecond before its event.

The fast-charge comparators across the two gate filters also broke the operating point on their own, before the aid existed. They are left out of the csa for now (the helper subcircuits stay in the file).

## Noise from the bias network

The first enc run at tt gave 421 e- (enc bench, tt, 27 C), over the 300 e- limit. The noise summary put two thirds of the output noise in the bias block and most of the rest in the csa's own bias branches (the cascode replica, its resistors and the reference diode). Only the bleed and load gates were filtered, while the PMOS cascode gate and the buffer's current source took the bias noise straight. Noise on the cascode gate moves the input transistor's drain, and noise in the buffer's current adds directly to the shaper's input. We put both gates behind 1 MOhm and 9 pF (18 kHz). The enc bench then gave 189 e- at 27 C and 246 e- at 85 C at tt, which meets the limit and the 200 e- stretch row at tt.
