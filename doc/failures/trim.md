# Trim procedure, recorded attempts

## Code tables

The first procedure scaled the peaking time by the resistor ratio of each pt code, 0.70 + 0.04 pt, and the gain by the branch ratio, 0.808 + 0.024 gain. The trim bench at tt picked pt 5 and gave 1.0615 us after trim at 27 C, outside the 0.94 to 1.06 us row, and 1.098 us at 85 C.

The peak moves less than the resistors, because the reset decay and the csa's rise add a part that the pt code does not scale. The trim bench's code table at tt gave 0.866 us at pt 0, 1.144 us at pt 8 and 1.430 us at pt 15, a span of 0.757 to 1.249 of the centre instead of 0.686 to 1.275. The gain table gave 0.817 to 1.158 of the centre. We now fit both tables through codes 0, 8 and 15 of that run, and a test holds the fitted tables to the simulated ones within 0.5%. With them the same die picks pt 4.

## Gain lost to the pt code

With the fitted tables the trim bench at tt gave 1.018 us and 0.0972 V/fC after trim at 27 C, and 0.0959 V/fC at 85 C, under the 0.097 V/fC row. The die had kept gain code 8 while pt went from 8 to 4, and the code table shows that pt 0 loses 3.8% of the gain (pt 15 gains 0.8%). A shorter shaping time loses more to the reset decay, so the two codes are not independent. The procedure now solves pt first and then the gain code from the gain that pt leaves, with a third table fitted to the same run. The coefficients of all three tables come from the trim bench at tt (codes 0, 8 and 15 at 27 C and 3.3 V) and the test data in the code table case is that run's.

## Gain row at 85 C

After the shaper's resistors were lowered by 13% (see the shaper's failure note), the trim bench at tt picked pt 7 and gain 8 and gave 1.012 us and 0.0977 V/fC at 27 C, 0.975 us and 0.0990 V/fC at -40 C, and 1.050 us and 0.0964 V/fC at 85 C. The peaking row now holds at tt, but the gain row misses at 85 C by 0.6%. Two things add up. The gain falls by about 1.3% from 27 to 85 C, and the step from pt 8 to pt 7 costs 1.8% of gain where the smooth table predicts 0.3%, so the die sits 2.3% low at 27 C already. The tables were refitted to this run. This is the second recorded attempt on the gain row, and it stays pending. The next attempt is to give the input and feedback strings their own segment ratios (see the shaper's failure note), which removes the step at the pt code's carry.

## Two readings

The third attempt changes the procedure itself. The tester reads height and peaking at the centre codes, and the procedure returns pt from that reading alone. The tester then applies pt, keeps gain 8, and reads the height again. The procedure returns the gain code from this second reading, so the gain that pt leaves is measured and no longer predicted, and the third table is gone. It refuses a second reading taken at other codes than the ones it asked for, and one whose peaking lies more than 5% from the prediction or whose height lies more than 6% from the first, since such a reading belongs to another die or to the other step. A die whose first reading lands on pt 8 needs no second reading.

The trim bench at tt (schematic, with the shaper reference of the shaper's note) read 31.932 mV and 1.0229 us at the centre codes, picked pt 7, and read 31.373 mV at pt 7, 1.75% lower. It picked gain 9 and gave 0.1001 V/fC at 27 C, where the single reading had left 0.0977 V/fC. The six mismatch samples of the same bench at tt and 27 C all picked pt 7 and gain 9 and gave 0.0998 to 0.1007 V/fC. The results at every corner are in the shaper's note, under the drift over temperature.

The second reading costs one more channel transient in each run of the trim, enc and linearity benches whose die needs a pt other than 8. The trim bench takes its centre and trimmed figures from the tester's own runs where the corner is the tester's condition (27 C and 3.3 V), which saves one or two runs at tt.

## Generated code table

The fitted tables also missed the pt code's carry from 7 to 8 in the peaking. The code table bench at tt (extracted csa core, commit a8e8727) reads 1.0142 us at pt 7 and 1.0284 us at pt 8, a step of 1.4% where the other steps are near 3.4%, while the fitted table put 3.2% there. That is why the second reading's peaking needed 5% of tolerance. The procedure now takes every code's scale from `nona/code_table.csv`, which `make code-table` generates from 31 channel runs at tt, 27 C and 3.3 V, and it predicts the second reading's height from the pt code's own gain in the same table. It refuses a second reading more than 4% off either prediction.

Over all the trim bench runs below, the second reading lay within 0.24% of its predicted height and 0.52% of its predicted peaking, the worst at slow_cold in a mismatch sample.

| run | codes | peaking after trim, -40 / 27 / 85 C | gain after trim, -40 / 27 / 85 C |
| --- | --- | --- | --- |
| tt | pt 7, gain 9 | 0.9937 / 1.0153 / 1.0418 us | 0.09944 / 0.09926 / 0.09890 V/fC |
| tt, six mismatch samples at 27 C | pt 6 or 7, gain 9 or 10 | 0.9856 to 1.0183 us | 0.09912 to 0.10079 V/fC |
| slow_cold | pt 2, gain 14 | 0.9917 / 1.0117 / 1.0380 us | 0.09930 / 0.09941 / 0.09908 V/fC |
| slow_cold, six mismatch samples at -40 C | pt 2, gain 14 | 0.9930 to 1.0034 us | 0.09852 to 0.10010 V/fC |
| fast_hot | pt 13, gain 4 | 0.9679 / 0.9903 / 1.0155 us | 0.09918 / 0.09897 / 0.09852 V/fC |
| fast_hot, six mismatch samples at 85 C | pt 13, gain 4 or 5 | 1.0161 to 1.0232 us | 0.09866 to 0.10077 V/fC |

These come from `signoff sim signoff/nona.toml trim` at tt, and at slow_cold and fast_hot together, on the extracted csa core with the other blocks as schematics, at commit 3df787b. The mismatch rows at slow_cold and fast_hot ran because `--corner` moves the gain_mismatch row there too. Every row holds, and the worst figures are 1.0418 us (tt, 85 C) and 0.09852 V/fC (fast_hot, 85 C, and a slow_cold sample). The codes at tt nominal are the ones the fitted tables chose.
