# Shaper, recorded attempts

## Centre of the peaking time

The shaper's resistors were first set for 1.1 us peaking of the shaper alone on a step. In the channel the reset decay and the csa's rise add to that, and the trim bench at tt read 1.149 us at the centre codes. At slow_cold the untrimmed peak was 1.36 us, and the procedure had to pick pt 0, the end of the range. It then gave 0.988 us at -40 C but 1.072 us at 85 C, outside the 1.06 us row (trim bench, slow_cold, before the change). We lowered both r0 by 13% (957 kOhm for an input unit, 422 kOhm for the feedback network), so that code 8 gives about 1.0 us at tt and the slow and fast corners land inside the pt range with room for the drift over temperature.

## Drift over temperature

The shaper bench at tt reads 1.077, 1.100 and 1.124 us at -40, 27 and 85 C, while the two time constants it fits move by only 2.4% (rppd). The rest comes from the amplifier, whose loop crossing falls from 8.2 to 7.1 MHz over the same range (loop bench, tt). With the trim at 27 C this drift uses about 2.2% of the 6% peaking window on each side. We made no change for it yet.

## Time constants at pt 15

At pt 15 the shaper bench reads 1.332 us for the input network and 1.252 us for the feedback network (tt, 27 C), where they should be equal. The substrate capacitance of the long input strings is tuned at code 8, and the same segment ratios do not hold it at the long end. The gain then moves by 0.8% between pt 8 and 15, which the trim procedure's third table absorbs. The segments of the two networks need separate ratios.

## Gain drift over temperature

The trimmed gain fell by 1.3 to 1.4% from 27 to 85 C and rose by about as much at -40 C at every corner, which with the trim's half step used the whole 3% window. To find where, we ran a copy of the trim bench's centre-code channel deck at tt that also saves the csa output, the csa's buffer and the shaper output (schematic, before the change below). From 27 to 85 C:

| stage | change |
|---|---|
| csa output, depth of the 2000 e- step | -0.41% |
| csa buffer, its output over its input | -0.26% |
| shaper, peak over the buffer's step | -0.58% |
| follower | -0.02% |
| channel output | -1.26% |

The shaper bench at tt (shaper and follower alone, on a flat 5 uA reference) agrees, with 35.41, 35.13 and 34.87 mV at -40, 27 and 85 C. The cause is the shaper's loop gain at 1/τ. In a copy of the shaper bench with the summing node saved, the amplifier's gain from the summing node to its output is 160 at 145 kHz and 27 C, and 142 at 85 C. The folded cascode's output is loaded by Rf, and against Rf with Cf2 the input units (31 pF of Cs over τ) leave a feedback factor near 0.11, so the loop gain at 1/τ is about 18 and not the 50 that the loop crossing suggests. The pair runs in weak inversion on a flat current, so its gm follows 1/T, and the 4% or so that the loop loses grows with temperature. The csa's buffer loses gain to the same load in the same way, but it is not ours to change. The passives matter little. Both shaper time constants grow 1.2% from 27 to 85 C (rppd), while Cs over Cf2 is a ratio of one cap_cmim, and a longer τ loses only about 0.1% more to the reset decay. The reset decay itself goes from 10.4 us (200 pA, 27 C) to 10.6 us (1 nA, 85 C) in the csa bench at tt, which moves the gain by under 0.1%.

We therefore let the shaper's reference rise with temperature, so that the loop gain at 1/τ rises too and offsets the csa and its buffer. The channel deck above ran each reference at the centre codes at each corner's own supply. The figures are relative to 27 C.

| attempt | shaper reference at 27 C, tt | tt, -40 / 85 C | slow_cold, -40 / 85 C | fast_hot, -40 / 85 C | supply at 3.3 V, tt |
|---|---|---|---|---|---|
| first cut | 2 PTAT and 3 CTAT units, 5.0 uA, flat | +1.30 / -1.26% | +1.37 / -1.39% | +1.25 / -1.43% | 509 uA |
| A | 5 PTAT units, 4.5 uA | +0.47 / -0.53% | +0.48 / -0.63% | +0.46 / -0.72% | 503 uA |
| B, kept | 7 PTAT units less 1 CTAT unit, 5.3 uA | +0.14 / -0.36% | +0.06 / -0.40% | +0.15 / -0.56% | 514 uA |
| C | 8 PTAT units less 2 CTAT units, 5.1 uA | -0.27 / -0.15% | -0.61 / -0.13% | -0.12 / -0.42% | 514 uA |

The supply column comes from the same runs at tt and 27 C, and the supply bench at tt gives 0.514 mA with B, against 0.6 mA. The PTAT units alone grow only as T to the power 0.8 (bias block, tt), so attempt A leaves half the drift. Attempt C overshoots at -40 C, where its current falls to about half and the loop's loss grows as its inverse. B is the most even. At slow_cold the channel also loses 0.36% between 3.3 V, where it is trimmed, and 2.7 V (attempt A, 27 C), mostly in the csa, its buffer and the shaper, and B leaves the most room for that as well. We did not raise the shaper's current. Twice the loop gain would halve the shaper's share, but with a reference that tracks temperature the shaper's share is already the part that cancels.

With B and the two-reading trim the trim bench gives, on the schematic with no mismatch:

| corner | codes | -40 C | 27 C | 85 C | peaking, -40 / 27 / 85 C |
|---|---|---|---|---|---|
| tt | pt 7, gain 9 | 0.1002 | 0.1001 | 0.0997 V/fC | 0.986 / 1.011 / 1.040 us |
| slow_cold | pt 2, gain 14 | 0.1001 | 0.1002 | 0.0998 V/fC | 0.988 / 1.010 / 1.039 us |
| fast_hot | pt 13, gain 4 | 0.1001 | 0.0999 | 0.0995 V/fC | 0.959 / 0.985 / 1.012 us |

The gain row holds at every corner and temperature with at least 2% to spare, and the drift from 27 C is 0.5% or less. The shaper bench keeps its flat 5 uA reference, so it still shows the shaper's own drift on a flat current.
