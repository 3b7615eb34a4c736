# csa design failures

## Decay constant

We first ran the reset tail at the full 0.35 nA reference (diode and tail both 1u/4u). At tt the csa bench gave decay_us_31pa = 8.41, decay_us_200pa = 8.19 and decay_us_1na = 7.45, so the 1 nA case fell under the 8 us floor. The weak-inversion pair gives more gm than our estimate of n, and at 1 nA the slow loop's zero moves up and shortens the tail of the decay.

We then scaled the tail to 0.8 of the reference (diode 1.25u/4u) and doubled the hold capacitor to 2 pF. The csa bench now gives 10.58, 10.35 and 9.71 us at tt and 9.81, 9.66 and 9.20 us at fast_hot, but 13.61, 13.34 and 12.16 us at slow_cold, above the 12 us ceiling. At ss and -40 C the pair's gm falls by more than the Ut scaling predicts, and the wcs cap corner adds 10% to Cf. The spread from the slowest to the fastest case is 1.48, just inside the window's 1.5, so a tail ratio near 0.9 should land all nine cases between about 8.1 and 12.0 us. That is the next attempt and it is not run yet.

## Operating point

ngspice finds no direct operating point once the reset loops run at their sub-nA currents (gmin and source stepping both fail, and the transient op stops long before the slow loop settles). With a 35 nA tail it converges, so the csa bench walks the tail down with a dc sweep and starts its transient from the last point through .ic. The same trick does not carry over to .ac and .noise, since neither honours .ic and nodesets from the sweep still failed, so the loop bench gives no margins yet and the noise bench is not written.

The fast-charge comparators across the two gate filters also break the operating point on their own, even with the loops open. They are left out of the csa for now (the helper subcircuits stay in the file), so the sinks' start-up time is not met and not measured.
