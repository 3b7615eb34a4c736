# Start-up after a supply ramp, recorded attempts

The start-up row asks for the bias at its current within 20 us of a supply ramp at -40 C. The startup bench counts the channel as started when the bias references, the reset tail, the bleed and load sink currents and the supply current are within 2% of final values that are themselves still, and the csa output is within 30 mV of vref. Measured at the bias outputs alone the row would pass while the preamplifier's 330 uA is still missing.

## Cause

The detector returns to vdd, so `in` rides up with the supply and the input transistor stays off. Only the 0.35 nA reset tail and the slow leakage loop can pull `in` down, at well under a volt per ms on 13 pF. The bleed and load gate filters (45 us and 36 us) and the reset tail's diode node (0.35 nA into about 60 fF) each take about 100 us on their own. With the first 150 us bench nothing printed a settling time at any corner (bleed 147 us, load 146 us, reset tail 105 us at tt).

## Attempts

The attempts below were built and simulated in a working copy of the csa and bias cells with the startup bench at -40 C. None of them is merged, because the last one still does not start the channel and it breaks the loop bench's operating point.

| attempt | change | result |
|---|---|---|
| 1 | a power-on pulse from a 0.25 uA current into 1.3 pF, a 10 uA sink on `in` while the input transistor's drain is low, the reset and slow-loop tails boosted 30 times while the pulse lasts, and the reset tail sent at 33 nA and divided inside the csa | reset tail 20 us and bleed 72 us at tt, but the csa output stayed at 0 V, so the load never ran |
| 2 | followers that drive the bleed and load gates onto their references while the pulse lasts, and a latch on the strong sink | bleed within 2% at 10.0 us (tt), 12.1 us (slow_cold) and 9.2 us (fast_hot), `in` at its operating point by 12 us at slow_cold |
| 3 | a degenerated transconductor from the csa output into `in` for the last step, about 0.15 uA at most | it gives only about 30 nA at slow_cold, so the csa output never reaches vref. A 5 uA version broke the pulse bench's operating point and stopped ngspice with timestep too small at `in` |

The next step we see is to switch the last stage's output devices off gradually instead of clearing their gates, and to give the timer a supply-independent threshold, since its pulse moves by about 3 us between fast_hot and slow_cold.

## Where it stands

The product cells have no power-up path yet. The startup bench first finds the channel's operating point at full supply and then judges the ramp against it. It runs 400 us, since an 80 ms run took over half an hour. At -40 C the channel at fast_hot starts in 391 us. At tt the references settle in 10 us, the reset tail in 105 us and the bleed in 320 us, but at 400 us the load branch still carries nothing and the csa output sits 1.2 V from vref, and slow_cold is later still, so the bench prints no settle_us there and the row stays pending (CI run of commit bc20107).
