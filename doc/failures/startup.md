# Start-up after a supply ramp, recorded attempts

The start-up row asks for the bias at its current within 20 us of a supply ramp at -40 C. The startup bench counts the channel as started when the bias references, the reset tail, the bleed and load sink currents and the supply current are within 2% of their values at the operating point, and the csa output is within 30 mV of vref, from that time on. It counts from the end of the 10 us ramp. Measured at the bias outputs alone the row would pass while the preamplifier's 330 uA is still missing.

## Cause

The detector returns to vdd, so `in` rides up with the supply and the input transistor stays off. Only the 0.35 nA reset tail and the slow leakage loop can pull `in` down, at well under a volt per ms on 13 pF. The bleed and load gate filters (45 us and 36 us), the reset tail's diode node, the standing source's diode node `sdiode` and the compensation's gate `vcomp` each take 100 us to milliseconds on their own.

## First attempts, before the power-up path was planned

These were built in a working copy of the csa and bias cells and simulated with the startup bench at -40 C. None was merged.

| attempt | change | result |
|---|---|---|
| 1 | a power-on pulse from a 0.25 uA current into 1.3 pF, a 10 uA sink on `in` while the input transistor's drain is low, the reset and slow-loop tails boosted 30 times while the pulse lasts, and the reset tail sent at 33 nA and divided inside the csa | reset tail 20 us and bleed 72 us at tt, but the csa output stayed at 0 V, so the load never ran |
| 2 | followers that drive the bleed and load gates onto their references while the pulse lasts, and a latch on the strong sink | bleed within 2% at 10.0 us (tt), 12.1 us (slow_cold) and 9.2 us (fast_hot), `in` at its operating point by 12 us at slow_cold |
| 3 | a degenerated transconductor from the csa output into `in` for the last step, about 0.15 uA at most | it gives only about 30 nA at slow_cold, so the csa output never reaches vref. A 5 uA version broke the pulse bench's operating point and stopped ngspice with timestep too small at `in` |

## The power-up path

We then built the path of the architecture's power-up section, with the design review's fixes R7 to R17. The attempts below were run with the startup deck on the schematic in a working copy, at -40 C, the ramp from 0 V to vdd in 10 us, counted from the ramp's end. Figures from these working-copy runs are marked "scratch".

| attempt | change | result |
|---|---|---|
| 4 | pull-down of 2 uA on `in` switched off when the csa output rises above about 0.2 V | `in` was left below its operating point when the pull-down stopped, the csa output overshot to 2.4 V and the high detector re-armed the interval (scratch, tt) |
| 5 | the pull-down's 2 uA part gated by the input transistor's drain `n1`, with a 0.3 uA part faded out by a PMOS pair on the csa output | `in` lands at its point without overshoot. A detector on the csa output alone missed the state at slow_cold before the input transistor ran, so hold now also reads `n1` (scratch, all corners) |
| 6 | bleed gate follower with a 20u/1u PMOS mirror | the gate ended 17 mV low at slow_cold, where the follower's output sits 0.5 V under vdd. A mirror of 80u/2u brings it within 5 mV |
| 7 | follower tail parked by a switch on its gate | parking kicked the reference and the filter by 5 mV through the pair's gates. A small pair with the feedback taken before the connect switch removed it |
| 8 | vcomp replica of 39 units, W/L by the csa's ratio, in wide fingers | vcomp 28 mV low at -40 C, from the narrow compensation device's higher threshold. Fingers as narrow as the compensation (ng = 80) and 55 units bring vcomp within 4 mV at every corner |
| 9 | sdiode released only by its own current | sdiode 0.5 V high at the hand-over. A 5 nA pull-down during the early phase fixes it |
| 10 | one vref follower shared by the high and dip detectors | the dip detector's wide sense device took the follower's sink once amp rose and blinded the high detector. Each detector now has its own follower |
| 11 | slow-loop boost alone at 85 C | bang-bang overshoot and re-arming of the interval at fast_hot. The dip detector gates the slow boost and adds about 3 nA to the reset tail while the output sits low, and the pull-down fired once in 200 us (scratch) |
| 12 | pull-down raised to 4 uA | timestep too small at 14.95 us at slow_cold and a 6 min run. We returned to 2 uA |
| 13 | timers 6, 13.3 and 15.3 um (early, boost, interval) | settle_us 13.5 us at tt, 18.6 us at slow_cold (reset tail), 17.9 us at fast_hot (csa output) (scratch, startup deck at this commit's bench) |
| 14 | replica and kick units switched at their gates instead of their drains | reset tail 12.6 us at tt and 15.3 us at slow_cold, but the tail's gate still jumped 25 mV at the hand-over, because the gate's pull-up and pass switch were on together for a few ns. The pull-up now follows the pass switch by one inverter (scratch) |
| 15 | on the extracted core of attempt 14 | settle_us 35.5 us at slow_cold and 24.7 us at fast_hot, both from the csa output: sdiode sat 24 to 26 mV low at the hand-over, twice the schematic's error, from about 30 fF of wiring on the node, so the standing source ran 2.5 times its current and pulled the output down (extracted core, scratch) |
| 16 | sdiode's diode and sink at four times their current (8u/4u and 4u/4u), in one 8 um finger | sdiode within 1.3 to 8 mV, but vcomp's preset moved from -3.5 to -11 mV, because the wide diode's threshold differs from the 1 um standing source's. In 1 um fingers vcomp is -5.6 mV, and 63 replica units instead of 55 bring it to -2.6 to -2.7 mV (scratch, schematic) |
| 17 | the reset tail's diode (R11) in 3.2 um fingers against the 1 um tail device | the csa bench's reset decay rose from 10.1 to 12.0 us at tt, near its 12 us limit, from the narrow tail device's higher threshold. In thirteen 1 um fingers it reads 9.1 to 11.0 us with 31 pA and 8.3 to 10.3 us with 1 nA at the three corners (`signoff sim signoff/nona.toml csa --schematic`) |
| 18 | on the extracted core of attempt 17 | settle_us 20.7 us at tt and 20.2 us at fast_hot, both from the csa output, with vcomp 7.7 to 8.2 mV low at the hand-over: the 1 um diode fingers made the 4 um single-finger sdiode sink, and with it the standing current, run some 20% above its ratio. 84 replica units instead of 63 bring vcomp within -0.4 to +0.2 mV, and settle_us reads 11.6 us at tt and 15.8 us at fast_hot, but 30.9 us at slow_cold, where the reset tail now settles last (extracted core, `signoff sim` before the CI run). We have not yet found what holds the reset tail there |

In attempt 13 the slowest item at tt and slow_cold is the reset tail. When the interval ends, the replica units' drain switch opens, their drains jump by 2 V, and their overlap capacitance lifts the bias block's tail gate by 8 mV, which takes the reset current 25% down for about 2 us. The csa's tail diode then needs 4 us to come back within 0.5 mV. At fast_hot `sdiode` sits 15 mV low at the hand-over, the standing source delivers about 60% more, and the csa output dips by 30 mV for about 10 us after the hand-over. Attempts 14 to 16 mend both.

With attempt 16 on the schematic the startup bench gave settle_us of 9.9 us at tt, 14.2 us at slow_cold and 15.5 us at fast_hot, and on the extracted core 11.2, 14.6 and 19.9 us, all at -40 C. The reset decay then read 12.0 us at tt, which attempts 17 and 18 mended at the cost of slow_cold's start-up. The figures of record are in the README from the CI run, and the row stays pending.

## Mismatch at slow_cold

Six fixed-seed mismatch samples at slow_cold and -40 C on the extracted core (`signoff sim signoff/nona.toml startup --corner slow_cold --at temp=-40 --samples 6`, before the CI run) give settle_us of 35.5, none, 18.3, 18.6, 22.9 and 18.3 us for samples 1 to 6, against 14.6 us without mismatch. Sample 1 is late on the csa output, sample 5 on the reset tail. In sample 2 the supply current ends the run 3.6% away from its operating point, so the channel's state after the ramp is not the one that Newton finds with the aids, and the bench prints no settle_us. vcomp lands within -3.8 to +9.9 mV and sdiode within -11.4 to +1.4 mV of their final values at the hand-over. The row stays pending with these figures, and we have made no attempt on it yet.

## The 1 ms ramp

On a 1 ms ramp at slow_cold the interval runs and ends at about 1.5 V of supply, 0.45 ms before the ramp's end. The slow loop's boost window then opens while vdd still rises, and `in` rising with vdd pulls the csa output under the dip detector's threshold again and again: the boost and the dip tail switch on, the output comes back, and they switch off, a relaxation with a period of a few us and the output between 1.10 and 1.18 V. ngspice stops at one of these edges with timestep too small at `in`.

| attempt | change | result |
|---|---|---|
| 1 | the startup deck with a 1 ms ramp, extracted core | timestep too small at 659 us (scratch) |
| 2 | the same with reltol 1e-3 in the transient | timestep too small at 551 us (scratch) |
| 3 | the same with abstol 1e-12, chgtol 1e-15 and trtol 1 | timestep too small at 583 us (scratch) |

The row stays pending. A fix would have to keep the slow loop's boost from toggling on its digital edges, for example by driving the boost's current from the dip detector's analog node instead of its inverters, and we have not built it.

## Looser reltol on the ramp, for time

To shorten the sign-off we ran the ramp at reltol 3e-4 in place of the sign-off's 1e-4 (`signoff sim signoff/nona.toml startup startup_hot`, extracted core, work tree over 9304606, on a shared machine). The nominal runs gave the same settling times (11.63 us at tt, 15.84 us at fast_hot, 30.99 us at slow_cold against 30.94 us) in about a quarter less time, but mismatch samples 1 and 6 stopped with timestep too small at `in` at 17.6 and 18.2 us, and startup_hot read 72.2 us where the CI run of 29fc17a read 43.5 us. At 1e-3 the slow_cold run had stopped at 15.6 us. The ramp stays at 1e-4.
