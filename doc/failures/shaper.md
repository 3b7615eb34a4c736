# Shaper, recorded attempts

## Centre of the peaking time

The shaper's resistors were first set for 1.1 us peaking of the shaper alone on a step. In the channel the reset decay and the csa's rise add to that, and the trim bench at tt read 1.149 us at the centre codes. At slow_cold the untrimmed peak was 1.36 us, and the procedure had to pick pt 0, the end of the range. It then gave 0.988 us at -40 C but 1.072 us at 85 C, outside the 1.06 us row (trim bench, slow_cold, before the change). We lowered both r0 by 13% (957 kOhm for an input unit, 422 kOhm for the feedback network), so that code 8 gives about 1.0 us at tt and the slow and fast corners land inside the pt range with room for the drift over temperature.

## Drift over temperature

The shaper bench at tt reads 1.077, 1.100 and 1.124 us at -40, 27 and 85 C, while the two time constants it fits move by only 2.4% (rppd). The rest comes from the amplifier, whose loop crossing falls from 8.2 to 7.1 MHz over the same range (loop bench, tt). With the trim at 27 C this drift uses about 2.2% of the 6% peaking window on each side. We made no change for it yet.

## Time constants at pt 15

At pt 15 the shaper bench reads 1.332 us for the input network and 1.252 us for the feedback network (tt, 27 C), where they should be equal. The substrate capacitance of the long input strings is tuned at code 8, and the same segment ratios do not hold it at the long end. The gain then moves by 0.8% between pt 8 and 15, which the trim procedure's third table absorbs. The segments of the two networks need separate ratios.
