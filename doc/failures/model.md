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

## Results

Model bench (`signoff sim signoff/nona.toml model --corner CORNER`), work tree just before the first commit of the model, with the extracted csa core and the other blocks as schematics. The runs at tt and slow_cold gave the same figures again at commit 975bff8.

| corner | codes | model peak | channel peak | difference | model at the centre codes |
|---|---|---|---|---|---|
| tt | pt 7, gain 9 | 29.442 mV | 29.468 mV | -0.09% | 29.521 mV |
| slow_cold | pt 2, gain 14 | 29.561 mV | 29.391 mV | +0.58% | 27.769 mV |
| fast_hot | pt 13, gain 4 | 29.210 mV | 29.250 mV | -0.14% | 31.149 mV |

With the planted fault gain_bits_reversed applied to a copy, the trim procedure refuses the die (0.0816 V/fC at the centre codes lies outside its range), the agreement goes unmeasured, and the model reads 24.778 mV at the centre codes of tt, under the 27.2 mV of model_function_typical.
