# Overload bench, recorded failures

The overload bench finds the channel's operating point with both aids, puts 800000 e- into `in` as a 0.3 us BGO pulse, and runs 5 ms twice, once as the cells are and once with the pull-down's mirror gate tied to vss. It prints the time until the csa output is back within 1 mV of its level before the pulse and stays there, and how often the pull-down's gate rose past the level at which its mirror sinks 1 uA.

## Transient stopped with every node nan

The first deck ran ngspice's default Sparse solver with a 200 ns maximum step and the project's gear, reltol 1e-4 and gmin 1e-15. At tt it stopped with timestep too small, trouble with node vref, at 4.8 us, before the pulse. With `set ngdebug` ngspice reports vref as nan. A 1 mOhm reference resistor in place of the 100 Ohm one gave the same, so the whole solution goes nan and vref is only the first node checked. Run with invalid floating-point operations trapped, ngspice stops in the kit's PSP model (psp103.osdi), taking the square root of -4e-7, but that happens in ordinary evaluations too, so we could not tie the stop to one device.

Other settings stopped at other places, where something moves fast or where the step has grown long: before the pulse, at 10.25 us as the shaper comes out of its rail, around the re-run power-up interval (245 to 252 us) and at the end of its window (352 us). All runs below are scratch copies of the deck at tt on the schematic, on the uncommitted cells over 9912553.

| solver | maximum step | tolerances | result |
|---|---|---|---|
| Sparse | 200 ns | default | stopped at 4.8 us |
| Sparse | 50 ns | default | stopped at 245 us |
| Sparse | 1 us | default | stopped at 10.3 us |
| Sparse | 1 us | abstol 1e-13, chgtol 1e-16 | stopped at 4.6 us |
| Sparse | 500 ns | abstol 1e-13, chgtol 1e-16 | stopped at 4.6 us |
| Sparse | 1 us | chgtol 1e-16 | stopped at 352 us |
| Sparse | 1 us | chgtol 1e-16, rshunt 1e16 | stopped at 4.8 us |
| Sparse | 200 ns | abstol 1e-13, chgtol 1e-16 | the whole 5 ms with the pull-down in one copy, stopped at 10.25 us in the bench with fewer nodes saved |
| KLU | 1 us | default | stopped at 248 us |
| KLU | 200 ns | abstol 1e-13, chgtol 1e-16 | the whole 5 ms, both runs |

A second trap was ours. `reset` drops the options that the control block set, so the second run had been running with the defaults. The deck now sets them again after each `reset`.

## Fix

The bench runs KLU with abstol 1e-13, chgtol 1e-16 and a 200 ns maximum step. It finished both runs at tt, slow_cold and fast_hot (`signoff sim --schematic` with a scratch copy of signoff/nona.toml that adds the bench, same tree). Which settings get through changes with small edits to the deck (a copy that saved more nodes got through where the bench stopped), so a later change to the cells or the deck can bring the stop back. The bench then prints a message and no figure. KLU breaks `.noise` here, but this bench runs none.

At 200 ns over 5 ms the two transients take 18 to 26 minutes on a shared machine, and the first deck hit the 30 minute limit at slow_cold, so the bench's entry should set `minutes = 60`.
