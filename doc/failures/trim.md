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
