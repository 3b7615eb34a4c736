# Overload bench, recorded failures

The overload bench finds the channel's operating point with both aids, puts 800000 e- into `in` as a 0.3 us BGO pulse at 5 us, and runs one 4 ms transient with the pull-down armed. It prints the time until the csa output is back within 1 mV of its level before the pulse and stays there for the last 0.5 ms of the run, and how often the pull-down's gate rose past the level at which its mirror sinks 1 uA. The same circuit with the pull-down's mirror gate tied to vss (`benches/overload_comparison.sp`) runs outside the sign-off with `make overload-comparison`, which writes the report Overload recovery with the pull-down held off. Both decks share `benches/overload.spice`.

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

## First fix, KLU

The bench ran KLU with abstol 1e-13, chgtol 1e-16 and a 200 ns maximum step. It finished both runs at tt, slow_cold and fast_hot on the schematic (`signoff sim --schematic` with a scratch copy of signoff/nona.toml that adds the bench, same tree). Which settings get through changes with small edits to the deck (a copy that saved more nodes got through where the bench stopped), so a later change to the cells or the deck can bring the stop back. The bench then prints a message and no figure. KLU breaks `.noise` here, but this bench runs none.

At 200 ns over 5 ms the two transients take 18 to 26 minutes on a shared machine, and the first deck hit the 30 minute limit at slow_cold, so the bench's entry got `minutes = 60`. On the extracted core this fix broke the operating point, as the next section tells.

## The transient started from another operating point

In the fresh-clone CI run of 29fc17a every corner printed "the channel is not at its operating point before the pulse" after about 20 minutes, and overload_recovery had no figure. ngspice solves a new operating point for every analysis. The ladder's `op` ran under Sparse with the default abstol and chgtol and passed, and then the deck switched to KLU and the tighter tolerances for the transient. On the extracted core, KLU's solution of the transient's own point fails dynamic gmin stepping, true gmin stepping and source stepping, and ngspice falls back to its transient operating point, which ramps the supplies from zero. That leaves the channel as a supply ramp does, with `in` carried up with vdd and vcomp near 0 V, and the channel then powered up again during the run.

A scratch copy of the committed deck with a 20 us transient showed it at tt (`signoff sim`, extracted core, work tree over 29fc17a). ngspice's log names the fallback ("Transient op started").

| quantity | ladder's `op` | transient's first point |
|---|---|---|
| csa output | 1.1999 V | 1.7035 V |
| vcomp | 0.4896 V | 0.0147 V |
| in | 2.7137 V | 3.3061 V |
| hold | low | 3.30 V within 20 us |

KLU can't solve the ladder's `op` either. With `.option klu` in the netlist no attempt of the ladder at tt finds the point, and its solutions go nan and the transient-op fallback fails too, so the bench now runs Sparse throughout.

## Fix, one operating point

abstol and chgtol stand in the netlist, where the ladder's `reset` keeps them, and nothing lies between the ladder's `op` and the transient. The transient's own point is then the checked one. In scratch runs of that deck at tt and slow_cold the csa output, vcomp, `in` and the shaper output at the transient's first point equalled the ladder's to every printed digit.

The bench checks the transient's first point against the checked one (csa output, vcomp and `in`, each within 1 mV), and before the pulse the csa output's offset from vref (70 mV), its drift from 3 to 5 us (0.2 mV) and hold (under half of vdd). A miss names the quantity and its value. The scratch copy with `option klu` before the transient, at tt, printed:

```
the transient starts with the csa output at 1.70347 V, 503.539 mV from the checked point
the transient starts with vcomp at 0.0147238 V, -474.906 mV from the checked point
the transient starts with in at 3.30608 V, 592.385 mV from the checked point
before the pulse the csa output sits -977.759 mV from vref (at most 70 mV)
before the pulse the csa output drifts by 222.185 mV in 1 us (at most 0.2 mV)
the power-up interval runs before the pulse (hold reaches 3.30002 V)
no recovery_us: the transient does not start from the checked operating point
```

## 200 ns step stopped at slow_cold

Under Sparse with the tighter tolerances and a 200 ns maximum step, slow_cold stopped at 4.83 us, before the pulse, with timestep too small at vref, like the stops above. It stopped at the same time in four runs, one of which saved every node, so the saved nodes do not move it. With the default tolerances it stopped at 4.81 us. A 100 ns maximum step reached 30 us, and then carried the whole runs below at all three corners. These runs were scratch decks at slow_cold on the extracted core, work tree over 29fc17a.

In those first 5 us at slow_cold, after the power-up aid lets go at 1 ns, the detector net far_low rises from 0.14 mV to 0.42 V and `stopped` from 0 to 68 mV, so the aid held them away from the transistors' own levels. hold stays low and the output does not drift, and we did not look further here. The model's failure note found the same (section Reset after the power-up path), and the bench fixture's power-up aid no longer holds far_low. With far_low free, a 1 us maximum step still stopped at 4.86 us at slow_cold and at 4.60 us at tt with timestep too small at vref (scratch copies of this bench, extracted core, commit 9f11f9e with the fixture changed).

## One transient a corner

The bench ran 5 ms twice a corner, with and without the pull-down, which took 18 to 26 minutes. No row judges the run without the pull-down, so it left the sign-off for `make overload-comparison`. The remaining run lasts as long as the slowest corner's recovery today plus the window over which the output must stay within 1 mV. The first runs below at 3.5 ms gave the recovery and the shape of its end. The last approach has a time constant of 0.52 ms at tt and 0.83 ms at slow_cold (from the times the output last left 2 mV and 1 mV), and at fast_hot the slow loop overshoots through the baseline and settles 0.43 mV above it within about 0.5 ms. A 0.5 ms window covers both, and slow_cold's 3.27 ms then needs 3.8 ms, so the run lasts 4 ms.

## Step after the pulse

At 100 ns over 4 ms the run took 31 to 45 minutes at slow_cold on loaded machines (2215 s in the project's CI run of 9304606), which alone broke the sign-off's 30 minutes. A 1 us maximum step stopped near the pulse with vref at nan (section above), and so did trtol 2, while trtol 1 with 1 us got through but took longer. Without the BGO source 1 us ran the whole 4 ms, so the stop comes from the fast edge of the pulse. The deck now keeps the step at about 100 ns from 3 to 60 us through a source whose edges are breakpoints every 100 ns, and lets it grow to 1 us after that. These runs are scratch copies of the bench (`signoff sim` with a scratch configuration, extracted core, work tree over 9304606 with far_low free), on a machine shared with other runs.

| deck | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 ns throughout (trial sign-off of the work tree, before the model fix) | | 3222 us, 2670 s | 1060 us |
| 1 us after 60 us, breakpoints every 50 ns before | 2277.29 us, 187 s | 3209.21 us, 838 s | |
| 1 us after 60 us, breakpoints every 100 ns before (the bench) | 2289.44 us, 243 s | 3207.01 us, 792 s | 1057.36 us, 417 s |
| 2 us after 60 us, breakpoints every 100 ns before | | stopped at 461.5 us, trouble at vref | |

The recovery moves by at most 0.5% between these decks, which is the 1 mV crossing of an approach with a time constant of about 0.5 ms, and the pull-down never fires in any of them.

## Runs

All runs are `nice -n 19 signoff sim signoff/nona.toml overload --corner CORNER --out build/NAME` on the extracted csa core with the other blocks as schematics, in the work tree over 29fc17a with this bench, on a machine loaded by other runs (load about 11 on 8 cores). Times are wall times of the run. After run 2 we reworded one comment line of the deck, which changes nothing that ngspice runs.

| run | what changed | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | one 3.5 ms transient with the pull-down armed, 100 ns step, window 0.5 ms | 2281.7 us, 9 min | no figure, still 1.03 mV off at 3.25 ms (last outside 3270.8 us after the charge, 0.79 mV at the end), 29 min | 1048.2 us, 12.5 min |
| 2 | run of 4 ms, the bench as it stands (`--out build/overload_final_CORNER`) | 2281.7 us, 10.6 min | 3270.8 us, 30.9 min | 1048.2 us, 11.3 min |

pulldown_fires was 0 at every corner in both runs. On the extracted core slow_cold takes 3.27 ms against 1.30 ms on the schematic before. Its output overshoots to 79 mV above the baseline at 0.75 ms and then comes down on the slow loop. At the 100 ns step the 4 ms run takes at least 40000 steps, against 50000 for the two 5 ms runs at 200 ns before, so the bench saves only a fifth of its time, and slow_cold's run takes about 31 minutes here. It shrinks with the recovery. Why the recovery takes milliseconds and the pull-down never fires is a design matter, read in the design review's R19 and the note after R26, and not mended here.

## Comparison without the pull-down

`make overload-comparison` in the same work tree state (`nice -n 19`, two runs at a time) ran the held-off deck at the three corners and wrote its report.

| corner | recovery without the pull-down | time |
|---|---|---|
| tt | 2289 us | 8 min |
| slow_cold | no figure, stopped at 536.1 us with timestep too small at vref | 6 min |
| fast_hot | 1036.5 us | 12 min |

The held-off run at slow_cold meets the stop that the 200 ns step met before the pulse, here at 100 ns and 536 us. So the 100 ns step is no cure, only a setting that carries the armed runs today, and any change to the cells or the deck can bring a stop back to them. The bench then prints where the transient stopped and no figure. We have made no second attempt at the held-off slow_cold run.
