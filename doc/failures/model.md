# Verilog-A model, recorded attempts

The model (`model/nona.va`) takes its parameters from three block runs at the corner (`testbench/model.py`): an AC run of the csa in its place in the channel, a transient of the csa alone on two charge pulses, and an AC run of the shaper and follower driven at buf. The model bench then compares it with the channel on the 2000 e- BGO pulse at the trimmed codes. None of the attempts below missed the 3% of model_agreement at a corner where it ran to the end, but each one left a fit or a figure that could not be trusted, and the fix is in the model or in its extraction.

## Shaper as a lumped CR-RC

The first shaper was Cs and Rs in series, Rf parallel Cf2 and an amplifier of finite gm, which is four parameters. Fitted to the shaper's AC response at tt and the centre codes, it ran off to a loop gain of 0.34 and an input time of 0.17 us, with 1.1% rms misfit up to 1 MHz and 19% up to 5 MHz. The input strings carry about 0.3 of Cs as substrate capacitance along their length, so the input current arrives late, and a lumped network can only mimic that with a second pole from a tiny loop gain. We split Rs into four sections with the substrate capacitance at their middles and fit its share as a fifth parameter. The misfit fell to 0.05% up to 3 MHz.

## Loop gain from the output alone

With the sections in place, the shaper fit at tt gave a loop gain of 9.6 at the centre codes and 60 at pt 7, gain 9, with the substrate share moving from 0.31 to 0.43 against it (model bench, tt, first full run). The output alone barely tells the two apart. The shaper's AC run now also records its summing node, whose response is the inverse of the loop, and the fit takes both. It now gives 12.5 and 13.1 at the two codes of tt, with 0.6 to 0.7% misfit.

## Reset without its lag

A reset of one conductance left 52% rms misfit on the csa's AC response. Between 10 and 300 kHz most of the reset current lags the csa output by about 3 us, because the pair's return side passes through a mirror that runs on a fraction of a nanoampere. The model now takes a prompt share of the reset and lets the rest through a first-order lag, and the fit left 0.38%. The AC fit alone put the prompt share at 0.28, which is poorly pinned at the frequencies where the rise dominates, so the csa's own 2000 e- pulse now sets the charge gain, the prompt share and the lag in the time domain.

## Time step of the model run

At tt and the centre codes the model gave 29.80 mV against 29.43 mV on the channel (pulse bench), 1.25% high, and 1.15% of it was already in the csa output (5.790 against 5.724 mV). The same model equations in Python gave 5.736 mV. With `tran 10n` ngspice stepped across the BGO source's 1 ns edge, because nothing in the model shortens the time step there, and lost about 1% of the charge. `tran 1n` gives 29.55 mV, and the model run still takes well under a second.

## Large pulse at slow_cold

At slow_cold the 40000 e- pulse slews the csa output back at about 2.4 mV/us, and it did not return to half its depth within 25 us, so the bench stopped. The run now lasts 40 us after the large pulse and the range is fitted to the return from 90% to 60% of the depth.

## Integration in the records

The records (`make records`) run the model at every code of five corners. With the trapezoidal rule the run at pt 10 of slow_tester rang up to 2.8e9 V before any pulse, so the model runs moved to gear, as the channel's runs use. Gear with reltol 1e-4 then stopped the tester's step at pt 8, gain 1 of fast_hot with timestep too small at the model's charge node, so we took gear at its default tolerance. In the lot that followed, one die's second reading read 0.899 us where its pt should give 1.005 us and the procedure refused it. Its run started with a kick of 170 mV that was still decaying at the event. The in node sits near vdd, and through the model's 1 S virtual ground the tolerance on its voltage becomes a current into Cf. A scan of the 655 model runs of that record and of the CI run found four more that moved over 0.5 mV in the microsecond before the event, the largest 1.5 mV. Each model run now checks that its output is still before the event, as the channel's runs do, and takes the run again with reltol 1e-4 where it is not, which settled that die's run. The model bench's own runs in the CI run of 68544ac moved under 0.003 mV, so its figures stay as they were. The lasting fix is a virtual ground that carries the branch current itself, which we have not tried yet.

## Reset after the power-up path

From the power-up path on (56e91b2) the model bench stopped at tt, slow_cold and fast_hot with "the csa's response does not fit a charge amplifier with a reset" (fresh-clone CI run of 56e91b2, and again at 29fc17a). The fit's prompt share came out at -1% of the reset conductance at tt (pt 6, gain 10), -2% at slow_cold and -8% at fast_hot. We found three causes.

The reset pair's tail got slower. The power-up path hangs two more devices on the tail, the dip-gated and the boost tail devices, and they sit in the power-up rows, so the tail net now carries 15.2 fF of wiring against 5.7 fF before (6.0 fF to vss, 2.9 fF to ipowerup, 1.7 fF to vcomp). Its time constant went from 0.77 to 1.84 us (csa AC run at tt, pt 6, gain 10, at 9912553 and at 29fc17a). The vref side of the pair follows the tail, so the part of the reset that used to follow the csa output at once now lags about as long as the mirror side, and at the csa output the two sides look alike. On a copy of the extracted netlist with series sources in the pair's drains, both sides carry the same current at low frequency. Taking the tail's wiring out of the copy brought the prompt share back to 0.38, while taking out the two new devices alone changed nothing.

The compensation is not a pure integrator. The slow loop's transconductor sends about three quarters of its current through its own mirror, 13 to 21 us late over the corners, which shows at in as -0.12 nS below 5 kHz at tt. It was there before too, but a prompt share of 0.3 covered it. With the two sides alike, the fit put it into the prompt share, which then went negative.

The bench's power-up aid held far_low at 0 V. far_low is the far-low detector's drain, and it sits on the detector's follower, about 0.55 V up. Held at 0 V it took the follower down with it, and a transient from that point spent well over 10 us bringing it back while the csa output drifted. The csa's step run starts from that point, so its 2000 e- pulse did not match the AC run. Fitted on it with the shares free, the sink side's share ran to zero at tt and to one at slow_cold, where the model then read 4.38% over the channel. At tt the model's own run then started with a kick of 7 mV that still moved 1.1 mV in the microsecond before the event, and its second attempt at reltol 1e-4 stopped with timestep too small, so the bench stopped. With the share held, the step fit at tt moved the charge gain by 0.7%, and the model read 1.55% over the channel.

What we changed:

- The csa's AC run also records the tail, the mirror's gate and the hold node. The sink side's current follows the tail and the return side's follows the mirror's gate, and the compensation follows the hold node. The fit takes the three shares on these measured shapes, with Cf and the rise, and keeps the positivity test on each and the 2% misfit bound. It then fits the tail's lag and lead and the hold node's share and lag, searches the mirror's lag, and checks the whole model's admittance against the AC response with the same bound. That left 0.36 to 0.43% at the three corners.
- The model's reset passes its vref side through the tail's lag, with about a tenth of the tail's swing at once, and its sense side through the mirror's lag. Its compensation integrates partly at once and partly through the slow loop's mirror.
- The block decks leave far_low free. The operating point then finds it at its own level (0.547 V at tt), also at -40 C, and the step run starts still.
- The csa's pulse now fits only the charge gain and the mirror's lag. Even from a still start the pulse barely tells the sides apart. Freed, the sink side's share stayed at 0.54 at tt but ran from 0.60 to 0.82 at slow_cold and from 0.51 to zero at fast_hot, for at most 0.13% less misfit.

The channel benches still hold far_low at 0 V through the bench fixture's power-up aid, and so does the channel run that the model bench compares with. At the trimmed codes their BGO pulse reads 0.4 to 0.8% lower than with far_low free (29.839 against 30.011 mV at tt, 29.331 against 29.458 mV at slow_cold, 29.874 against 30.100 mV at fast_hot), and at tt their output still moves 0.19 mV in the microsecond before the event against 0.001 mV. These are our own runs of the channel deck with the aid's far_low line taken out, at 29fc17a with the changes above. Against them the model reads 0.28%, 0.66% and 0.42% high.

## Flat run at fast_hot

In the trial sign-off of the work tree over 9304606 the model bench took 12 minutes at fast_hot, and its run at the centre codes came back with a flat output. That run crawled at 10 ps steps from the first point on: 2,057,140 points for 12 us and 7.5 minutes. The same deck with any one of reset_time, input_level or compensation_time moved to its tt value ran in under a second, and so did reset_time at 9.5 or 10 us against the fitted 9.84 us, so it was no property of the circuit. ngspice's tolerances, the integration method and itl4 changed nothing: over 0.2 us it always made 45712 points with 1222695 iterations, and the step never grew past the first one of 10 ps.

Two things in the model's equations were poorly scaled. The charge on Cf had its real admittance, Cf over the time step, which falls under 1 mS once the step passes some 50 ps, while the csa's own equation put 1 S into the same column. The solver's pivot then left the diagonal. And the virtual ground at `in` was a 1 S conductance to a node near vdd, so that the tolerance on the voltage of `in` became a current into Cf, which is why the second integration setting (reltol 1e-4) had been needed at some codes. The virtual ground is now a source between `in` and vdd whose current goes into Cf, and the charge's equation is scaled to the states' admittance. Either change alone still stopped or still drifted in our scratch runs at tt (at tt a source alone stopped at 0.38 ns with timestep too small at the charge node, and the scaling alone left the output 93 mV off its operating point and still moving 3 mV between 3 and 5 us). Both together ran the fast_hot deck in 0.19 s, with its output still before the event and its peak at 31.31 mV, and the tt deck gave 29.649 mV against 29.446 mV with the old equations, which had moved 0.37 mV between 3 and 5 us.

A model run whose output rises less than a quarter of the csa step's CR-RC peak is now refused, so a flat run can no longer give a figure.

## Results

Model bench (`nice -n 5 signoff sim signoff/nona.toml model --corner CORNER --out build/sim_model_CORNER`), work tree over 9304606 with the model's new virtual ground and charge scaling, extracted csa core and the other blocks as schematics. The channel now leaves far_low free too. The runs took 291, 491 and 336 s on a machine shared with four overload runs.

| corner | codes | model peak | channel peak | difference | model at the centre codes |
|---|---|---|---|---|---|
| tt | pt 6, gain 9 | 29.433 mV | 29.208 mV | +0.77% | 29.649 mV |
| slow_cold | pt 2, gain 14 | 29.649 mV | 29.323 mV | +1.11% | 27.797 mV |
| fast_hot | pt 13, gain 4 | 29.461 mV | 29.206 mV | +0.87% | 31.307 mV |

The fresh-clone CI run of 06be035 gave the same figures at all three corners. There the planted fault gain_bits_reversed made the trim procedure refuse the die (0.0819 V/fC at pt 7) and gave 24.879 mV at the centre codes of tt, under the 27.2 mV of model_function_typical.

Before that change, the same bench on the work tree at 29fc17a with the changes of the section Reset after the power-up path gave the figures below. The channel column is the bench's own channel run, which then still held far_low at 0 V.

| corner | codes | model peak | channel peak | difference | model at the centre codes |
|---|---|---|---|---|---|
| tt | pt 6, gain 10 | 30.094 mV | 29.839 mV | +0.85% | 29.635 mV |
| slow_cold | pt 2, gain 14 | 29.652 mV | 29.331 mV | +1.09% | 27.783 mV |
| fast_hot | pt 13, gain 5 | 30.226 mV | 29.874 mV | +1.18% | 31.279 mV |

On the schematic of the csa (`--schematic`, tt, codes pt 6, gain 9) the same work tree gives 29.651 mV against 29.220 mV, +1.48%, and 29.971 mV at the centre codes, with the tail at 0.36 us.

With the planted fault gain_bits_reversed applied to a copy of that work tree, the trim procedure refuses the die (0.0815 V/fC at pt 7 lies outside its range), the agreement goes unmeasured, and the model reads 24.846 mV at the centre codes of tt, under the 27.2 mV of model_function_typical.

Before the power-up path, in the work tree just before the first commit of the model, the same bench gave these figures. The runs at tt and slow_cold gave the same figures again at commit 975bff8, and the run at tt at 9912553 gave 29.442 against 29.468 mV and 29.524 mV at the centre codes.

| corner | codes | model peak | channel peak | difference | model at the centre codes |
|---|---|---|---|---|---|
| tt | pt 7, gain 9 | 29.442 mV | 29.468 mV | -0.09% | 29.521 mV |
| slow_cold | pt 2, gain 14 | 29.561 mV | 29.391 mV | +0.58% | 27.769 mV |
| fast_hot | pt 13, gain 4 | 29.210 mV | 29.250 mV | -0.14% | 31.149 mV |

At that time the fault gave 24.778 mV at the centre codes of tt, with the die refused at 0.0816 V/fC.
