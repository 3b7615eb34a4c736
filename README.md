# NONA

NONA is one charge-sensitive readout channel for a PIN photodiode on a BGO scintillator, built as a hard macro in IHP SG13G2 on the 3.3 V sg13_hv devices. A fast charge of 0 to 8000 e- on the detector, such as the tester's step through its 1 pF calibration capacitor, gives a positive pulse at the output that peaks 1.0 us later with a height of 0.1 V/fC. The detector's own pulse, with the 0.3 us decay of BGO, comes out about 8% lower and peaks about 0.36 us later (Results). Two static 4-bit codes trim the peaking time and the gain at test. Its main figure is noise, at most 300 e- rms from a 10 pF detector at 1.0 us peaking over -40 to 85 C and 2.7 to 3.6 V.

```
              Cf 50 fF
          +----||-----+
          |  reset    |                         Rf || Cf2 (pt)
          +--[Krum]---+                        +---------+
 in ------+--|>preamp-+--|>buf--+--Cs1--Rs1--+-+--|>shaper--+--|>follower-- out (10 pF)
 test --||+   (PMOS in)  (PMOS   +--Cs2--Rs2--+   (NMOS in,     (PMOS SF)
      0.16 pF             SF)    +--Cs4--Rs4--+    folded cascode)
                                 +--Cs8--Rs8--+   gain code switches branches,
 vref ------------------------------------------  pt code switches R segments
 bias: beta multiplier, start-up, reference currents, reset tail steps
```

The preamplifier has no feedback resistor. A Krummenacher pair compares its output with vref and removes the signal charge with a decay constant near 10 us, while a separate transistor, held by a slow loop on its own gate capacitor, carries the detector leakage.

## First steps

```
make layout              # draw the csa core (build/layout/csa.gds) and extract it
make model               # compile the channel's Verilog-A model (build/model/nona.osdi)
make sim BENCH=pulse     # the channel's 2000 e- pulse at the typical corner
make test                # the trim procedure's and the measurements' tests
```

`make sim BENCH=NAME CORNER=slow_cold` runs any other bench at any corner, and `make signoff` runs the whole sign-off as CI does. After a whole run, `make datasheet RUN=build/signoff/nona RUN_COMMIT=COMMIT` writes `doc/datasheet.md` and its curves from that run and the code table (it needs matplotlib, which CI doesn't install). `make crossings` runs the block benches at the specification's crossings and writes `doc/crossings.md`. `make records` runs the long records on the model and writes `doc/records.md`, `make code-ranges` runs the trim's code-range ends at every corner and temperature for the datasheet, `make overload-comparison` runs the overload bench with the pull-down held off and writes `doc/overload_comparison.md`, and `make code-table` regenerates the trim procedure's code table. CI runs none of these.

## What the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice with OSDI | every simulation |
| OpenVAF (`openvaf`) | compiles the channel's Verilog-A model |
| IHP SG13G2 PDK under `PDK_ROOT` | device models |
| Python 3 with numpy and pytest | command benches, trim procedure, tests |
| Python 3 with the `klayout` module (`$PYTHON_EXE`) | draws the csa core with the kit's PCells |
| Python 3 with matplotlib | the datasheet's curves (`make datasheet`), outside CI |

`.ci/run` installs make, git, numpy, pytest and klayout, prints the pending list, runs `make test`, draws and extracts the csa core with `make layout`, compiles the model with `make model`, and then runs `signoff run` on both configurations in `signoff/` at once. At the end it prints each bench's run times, their sum and its own wall time against the 30 minutes that the specification aims CI at.

## Ports

| pin | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground. The input transistor's source is at vdd, so white noise on vdd must stay under 35.3 nV/√Hz from 100 Hz to 100 MHz, which would add 100 e- rms (enc bench, tt, extracted core) |
| vref | input | 1.2 V | reference for the csa output and the shaper baseline. It drives gates only |
| in | input | about vdd - 0.6 V | detector anode. The detector's cathode must be decoupled to vdd, not to ground |
| test | input | 0 V, 2 mV step | a 2 mV step through the 0.16 pF test capacitor gives 2000 e- |
| pt[3:0] | input | vdd CMOS, static | peaking-time code, 8 is the design centre |
| gain[3:0] | input | vdd CMOS, static | gain code, 8 is the design centre |
| out | output | about vref + 0.75 V baseline | positive pulse, up to 0.15 V, into 10 pF |

## Results

The csa core is drawn, and every channel bench simulates its extracted netlist together with the schematics of csa_bias, the shaper, the follower and the bias block, which keep their estimated wire loads. signoff labels such a channel row "met on the schematic", because most of the channel is still schematic. In the table below, "extracted core" marks figures from that channel, or from the csa alone as extracted. All figures come from the fresh-clone `.ci/run` of commit dd5e3f3 with an empty HOME (the runs of 06be035, 16897d7, 0e86e5e, fd0012f and 9fdf3f6 before it gave the same figures), whose nona sign-off ended SIGNOFF OPEN with 20 of 24 spec items passed and both planted faults caught, and whose csa sign-off ended SIGNOFF OPEN on step_2000e alone. The rows marked ours are the project's own, not the specification's. The gain and peaking rows hold for a 2000 e- fast charge through the tester's 1 pF capacitor, as the trim measures them, and the function rows for a 2000 e- BGO pulse. The supply noise limit in the port table comes from the enc bench's supply-to-output transfer at tt in the same run.

| row | limit | figure | corner | status | source |
| --- | --- | --- | --- | --- | --- |
| function_typical | 27.2 to 33.2 mV | 29.36 mV | tt | met | extracted core |
| function | 21.1 to 39.3 mV | 27.47 to 31.13 mV | all three | met | extracted core |
| enc | at most 300 e- rms | 148.3 to 241.3 e- rms, worst at slow_cold and 85 C | all, -40 to 85 C | met | extracted core |
| enc_stretch | at most 200 e- rms | 182.9 e- rms | tt | met (stretch) | extracted core |
| peaking | 0.94 to 1.06 us | 0.967 to 1.050 us | all, -40 to 85 C, 2000 e- fast charge | met | extracted core |
| gain | 0.097 to 0.103 V/fC | 0.0988 to 0.0996 V/fC | all, -40 to 85 C, 2000 e- fast charge | met | extracted core |
| gain_mismatch | 0.097 to 0.103 V/fC | 0.0990 to 0.0997 V/fC | tt, six samples, 2000 e- fast charge | met | extracted core |
| gain_untrimmed | 0.085 to 0.115 V/fC | 0.0909 to 0.1077 V/fC | all three, 2000 e- fast charge | met (stretch) | extracted core |
| selftest_charge | 1700 to 2300 e- | 1915 to 2304 e-, over at slow_cold | all three | missed (stretch, listed) | extracted core |
| linearity | at most 1% of full scale | 0.014 to 0.022% | all three | met | extracted core |
| preamp_pm | at least 55 deg | 86.8 deg worst | slow_cold, 2 pF | met | extracted core |
| shaper_pm | at least 55 deg | 96.5 deg worst | fast_hot | met | extracted core |
| reset_pm | at least 55 deg | 77.4 deg worst | fast_hot, 85 C | met | extracted core |
| startup | at most 20 us | 11.6 us at tt, 15.8 us at fast_hot, 30.9 us at slow_cold (reset tail) | all, -40 C | unmet, pending | extracted core |
| startup_slow_ramp (ours) | at most 20 us | no figure, ngspice stops with timestep too small at `in` at 592 us during the ramp | slow_cold, -40 C, 1 ms ramp | unmet, pending | extracted core |
| startup_mismatch (ours) | at most 20 us | 20.3 to 46.6 us over the six samples | slow_cold, -40 C, six samples | unmet, pending | extracted core |
| startup_hot (ours) | at most 300 us | 43.5 us | fast_hot, 85 C | met | extracted core |
| startup_hot_pulldown (ours) | at most 1 | 1 | fast_hot, 85 C | met | extracted core |
| reset_boosted_margin (ours) | at least 45 deg | 46.6 deg worst (fast_hot, 20 pF), 71.0 deg best | all, 2 to 20 pF | met | extracted core |
| overload_recovery (ours) | at most 200 us | 2.29 ms at tt, 3.21 ms at slow_cold, 1.06 ms at fast_hot, with the pull-down armed | all three | unmet, pending | extracted core |
| supply_current | at most 0.6 mA | 0.516 mA | tt | met | extracted core |
| model_agreement | at most 3% | 0.77 to 1.11% | all three | met | model against extracted core |
| model_function_typical (ours) | 27.2 to 33.2 mV | 29.65 mV | tt | met | model |
| reset_decay_31pa (ours) | 8 to 12 us | 8.74 to 10.45 us | all three | met | extracted core |
| reset_decay_1na (ours) | 8 to 12 us | 8.12 to 9.85 us | all three | met | extracted core |
| reset_offset (ours) | -20 to 20 mV | -5.33 to 3.77 mV | slow_cold, -40 C, six samples | met | extracted core |
| gain_step (ours) | 1.6 to 3.2% | 2.23 to 2.28% | all three | met | extracted core |
| step_2000e (csa, ours) | 5.2 to 7.1 mV | 5.43 to 6.47 mV | all three | met on the extracted core, pending while csa_bias is undrawn | extracted core |

The BGO pulse comes out lower and later than the fast charge. At tt and the trimmed codes, 2000 e- in a BGO pulse give 29.2 mV at 1.35 us after the pulse starts (linearity bench), where the same charge as a fast step gives 31.8 mV at 0.991 us (trim bench), and over the three corners the BGO pulse is 7.7 to 8.2% lower and peaks 0.36 us later (same run, extracted core). An ADC should sample at the BGO pulse's peak and take its energy scale from these figures.

The datasheet, `doc/datasheet.md`, gives these figures as minimum, typical and maximum with the main curves and the application notes.

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`. The block benches were also run once at the specification's crossings (`make crossings`, recorded in `doc/crossings.md`). There the reset decay leaves our 8 to 12 us window at ss with bcs passives and -40 C and at ff with wcs passives, 2.7 V and 85 C, which is listed too.

## Sign-off time

A whole `.ci/run` takes 29 to 42 minutes on 8 cores in the runs below, and most of it is ngspice evaluating the kit's PSP devices. Each command bench solves the channel's operating point once for every supply, temperature and pair of codes it needs and gives it to its later decks as `.nodeset` lines, so Newton reaches it in a few iterations where gmin stepping took tens of seconds. The loop bench switches its probes with `alter` and keeps one point for all its AC runs. A deck that another run of the same sign-off has finished, the same in its text and included files apart from comments and its own folder, takes that run's log and tables from `spec/shared_decks` instead of running again (`testbench/spice.py`). That way the tester's two readings are taken once a corner, and the runs that signoff makes twice for different rows, a corner with no temperature given and the same corner at its own temperature, run once. Runs that no row judges are make targets.

| run | CI wall time | sum of run times | runs | longest run |
| --- | --- | --- | --- | --- |
| fresh-clone CI run of 29fc17a, before this work, with our other runs sharing the machine at low priority | 6076 s | 40807 s | 91 | 1629 s (linearity) |
| fresh-clone CI run of 29fc17a again, with nothing else on the machine, in the same session as the runs below it | 4711 s | 29396 s | 91 | 1029 s (overload) |
| fresh-clone CI run of ed68ddf, our loop runs on the machine for its last 15 minutes | 1923 s | 13810 s | 91 | 704 s (overload at slow_cold) |
| fresh-clone CI run of 06be035 | 1775 s | 12519 s | 91 | 750 s (overload at slow_cold) |
| fresh-clone CI run of 16897d7, with the mismatch rows moved before the overload | 1964 s | 12809 s | 91 | 820 s (overload at slow_cold, started 15 minutes in) |
| fresh-clone CI run of 0e86e5e, the overload first again | 1732 s | 12388 s | 91 | 746 s (overload at slow_cold) |
| fresh-clone CI run of fd0012f, which differs from 0e86e5e by docs and a comment | 2500 s | 17629 s | 91 | 960 s (overload at slow_cold) |
| fresh-clone CI run of 9fdf3f6, the landed commit of that work | 1815 s | 12781 s | 91 | 782 s (overload at slow_cold) |
| fresh-clone CI run of dd5e3f3, with the datasheet generator's changes | 1812 s | 12945 s | 91 | 765 s (overload at slow_cold) |

A run's time is the span of its folder, from its cells.spice to its last file, so a run that waits for another's deck counts its wait. The run of fd0012f gave the same figures and shared the same 136 decks as that of 0e86e5e, and every bench in it took 30 to 60% longer, which points at the machine rather than the change, though we did not find what slowed it. In the run of 0e86e5e the start-up bench took 4376 s of the sum over its nine runs, the loop bench 1712 s over 21, the overload bench 1389 s over three and the trim bench 1004 s over 18. signoff starts runs in the order of the rows, the locked rows first, so our longest rows come first among ours, the overload first of all, since its run at slow_cold ends the sign-off when it starts late.

## Drawn core

The csa core (`cells/csa.spice`) is drawn by `layout/csa.py` with the kit's PCells, and `signoff/csa.toml` checks it. It measures 169.9 by 151.2 um (25679 um²) with the power-up path, against 169.9 by 97.6 um before it, the kit's DRC deck finds no error, and LVS matches. The input transistor is one 140-finger device beside `in`. The power-up path's 66 small devices sit in their own rows between the transistor rows and the capacitors, and of them only the pull-down's drain touches `in`. The reset pair, its mirror and the slow loop's pair are interdigitated between dummies, and the 21 cap_cmim units of Cf and Ctest share one array inside a ring of dummy units.

Magic writes every finger as a device of its own, which made the pulse bench at tt take 3 min 44 s against 30 s on the schematic, so `make layout` merges the parallel fingers into one device each (`layout/merge.py`). signoff checks that the merged netlist still matches the schematic and holds Magic's capacitance, 1322 fF of wiring (770 fF before the power-up path). The pulse bench at tt gives 29.43 mV on the extracted core against 29.78 mV on the schematic of this commit (`signoff sim --schematic`). The extraction finds 2.33 fF between `in` and `fb`, above our target of about 1 fF, all of it inside the capacitor array (see `doc/failures/layout.md`). It lowers the csa's step by about 1.8%, which the trim takes up. `doc/csa_layout.png` (`make layout-png`) shows the layout.

## Power-up

After a supply ramp the detector carries `in` up with vdd, so the input transistor is off and only sub-nA currents could bring the channel back. The channel therefore has a power-up interval, timed in the bias block by PTAT currents into cap_cmim timers, which lasted 3.1 to 7.8 us in the startup runs of the fresh-clone CI run of dd5e3f3 (extracted core). The csa holds the interval at its start while its output is more than about 0.2 V under or 0.15 V over vref, or while the input transistor is off, so the same path also serves an overload. Once the interval ends, nothing of it draws current but a few nA (the startup bench prints it as powerup_idle_na).

| phase | what runs | where |
| --- | --- | --- |
| held, and the whole interval | pull-down on `in`, 2 uA while `n1` is low and 0.3 uA faded by the csa output | csa |
| early, about a sixth of the interval | bleed gate follower, twenty more reset tail units, sdiode pull-down, vcomp lifted from 0 V | csa_bias, bias, csa |
| until three quarters | reset pair's tail 10 nA higher | csa |
| whole interval | cascode, buffer and load gates bypassed onto their references, bleed gate after its follower, vcomp on a replica fed 84 tail units | csa_bias, csa, bias |
| window of about 100 us after it | 4 tail units to the slow loop and about 3 nA more reset tail, only while the output sits low | bias, csa |

The start-up failure note (`doc/failures/startup.md`) records how the path got here, and the design review's cases R7 to R17 name the runs that cover each part.

## Model

`model/nona.va` is a Verilog-A model of the channel at one pair of codes, compiled by OpenVAF. Its input is a virtual ground at a fitted level under vdd, and the csa integrates the input current on its feedback capacitance and rises with one time constant. Its reset is a tanh-limited transconductance in two halves. The vref side follows the pair's tail node, about 2 us behind with a tenth of its swing at once, and the sense side returns through the pair's mirror, about 2.6 to 3 us behind. A slow integrator carries the detector leakage, a quarter of it at once and the rest through its transconductor's mirror, 13 to 21 us behind. The buffer drives the shaper's input through its output resistance. The shaper's input string is Cs and Rs in four sections with the rppd's substrate capacitance at their middles, its feedback is Rf parallel Cf2, and its amplifier is a transconductance set by the loop gain at 1/(Rs Cs). The follower adds its gain, its time constant and the baseline.

`testbench/model.py` takes every parameter from block runs at the corner. An AC run of the csa in the channel gives its rise, its reset and the compensation, and the csa's buffer into the shaper. Besides the csa output it records the reset pair's tail, its mirror's gate and the hold node, whose shapes the currents of the two reset sides and of the compensation take, so the fit gets each share from them. A transient of the csa alone on a 2000 e- and a 40000 e- charge pulse gives the charge gain, the mirror's lag and the reset's input range. These block runs and the channel benches leave the csa's far_low net free (the model failure note, section Reset after the power-up path, tells why). An AC run of the shaper and follower, driven at buf, gives the shaper's gain, both time constants, the loop gain and the substrate share, and the follower's figures. The model bench (`benches/model.py`) trims as the tester does, then runs the model and the channel on the 2000 e- BGO pulse at the trimmed codes. It also runs the model at the centre codes for our row model_function_typical, which holds it to the limits of function_typical. A model run whose output barely rises on the pulse is refused, so a stalled run can't give a figure. The figures below come from the model bench in the fresh-clone CI run of 0e86e5e, with the extracted csa core in the channel. The model runs use the gear method, since the trapezoidal rule rang up at one code of the slow corner in the records (model failure note, section Integration in the records).

| corner | codes | model | channel | difference | model at the centre codes |
| --- | --- | --- | --- | --- | --- |
| tt | pt 6, gain 9 | 29.433 mV | 29.208 mV | +0.77% | 29.649 mV |
| slow_cold | pt 2, gain 14 | 29.649 mV | 29.323 mV | +1.11% | 27.797 mV |
| fast_hot | pt 13, gain 4 | 29.461 mV | 29.206 mV | +0.87% | 31.307 mV |

The model's equations were poorly scaled, and at the parameters fitted after the power-up path its run at fast_hot crawled at 10 ps steps with a flat output. Its virtual ground is now a source and the charge on Cf is scaled like its other states (model failure note, section Flat run at fast_hot). The model has no test pin, so the self-test charge is not modelled. The planted fault gain_bits_reversed, which swaps the shaper's gain bits, makes the trim procedure refuse the die and moves the model's centre peak under the 27.2 mV of model_function_typical (24.879 mV at tt in the same CI run), and signoff counts it caught.

## Records

The records too long for CI run on the model. `make records` runs `signoff sim records/records.toml model_records` at tt, slow_cold, fast_hot and at the tester's condition (27 C, 3.3 V) of the slow and fast process corners. Each run trims on the transistors, takes the model's parameters from block runs at every pt and gain code, and runs the model's code tables and its linearity over 42 charges. `records/lot.py` then draws 100 dies over the process spread from those parameters and trims each with the production procedure on the model's readings. `records/report.py` writes `doc/records.md`, which says it is generated and names its run. The run of commit 1119dbf gave these figures, all from the model.

| record | figure |
| --- | --- |
| linearity, 42 charges from 50 to 8000 e- at the trimmed codes | 0.009 to 0.029% of full scale over the five corners |
| model's code table at tt against the transistors' | gain -0.49 to +0.19%, peaking -0.98 to -0.53% |
| lot of 100 dies, gain after trim | 0.0983 to 0.1018 V/fC, standard deviation 0.0007, all 100 trimmed |
| lot of 100 dies, peaking after trim | 0.984 to 1.026 us, standard deviation 0.011 us |

The lot takes the parameters at other code pairs as the product of the pt and gain ratios, which differs from the block runs by up to 0.80% at the slow corner's trimmed pair.

## Trim

The tester injects 2000 e- through its own 1 pF calibration capacitor at 27 C and 3.3 V and reads the output's height and peaking time in two steps. The first reading is taken at pt 8 and gain 8, and the pt step returns each die's pt from it. The tester applies that pt, keeps gain 8 and reads again, and the gain step returns both codes from the two readings. We solve the gain code from the second reading, so the gain that pt leaves is measured rather than predicted. The pt code moves the gain by up to 4%, and 1.8% of that at its carry from 7 to 8. A die whose pt stays 8 needs no second reading, since its first reading serves as both.

| step | command | reads | prints |
| --- | --- | --- | --- |
| 1 | `python3 -m nona.trim pt first.csv` | each die's reading at pt 8 and gain 8 | `die,pt,predicted_peaking_us` |
| 2 | `python3 -m nona.trim gain first.csv second.csv` | both readings of each die, in one file or several | `die,pt,gain,predicted_peaking_us,predicted_gain_v_per_fc` |

A file (or `-` for stdin) has one reading a row, under a header that names these columns in any order:

| column | content |
| --- | --- |
| die | the die's name |
| pt, gain | the codes the reading was taken at |
| amplitude_mv | pulse height above the baseline, mV |
| peaking_us | time from the charge step to the peak, us |
| charge_e | injected charge, electrons, equal in both readings |

The command prints codes only when every die in its files can be trimmed. Otherwise it names the file and line or the die with the reason on stderr, prints no code and exits with 1 (2 for a wrong command line). It refuses a missing, repeated, swapped or garbled reading, a second reading at other codes than the pt step asked for, and a second reading more than 4% off the height or peaking that the table predicts from the first, which is another die's reading or the two steps swapped. A die that no code brings within 6% of 1.0 us, or within 3% of 0.1 V/fC, lies outside the trim range and is refused too.

The procedure takes each code's effect from `nona/code_table.csv`, which holds the gain and peaking of every pt code at gain 8 and every gain code at pt 8, with their scales relative to code 8. The table is generated from 31 channel runs of the 2000 e- calibration pulse at tt, 27 C and 3.3 V, with the extracted csa core and the other blocks as schematics, and its first line names that run and its commit. pt spans 0.749 to 1.237 of the centre peaking and gain 0.817 to 1.157 of the centre gain.

| command | what it does |
| --- | --- |
| `make code-table` | runs `signoff sim records/records.toml code_table --corner tt --out build/records` (31 runs, two at a time, about 8 minutes), then `records/code_table.py`, which writes the table from the figures the bench printed |
| `make test` | includes a test that the committed table is exactly what the generator writes from that run's figures, kept in `tests/cases/code_table_tt.log` |
| `make sim BENCH=trim` | trims one die as the tester does and measures it at the corner |

With the generated table, the trim bench trims each corner's die at 27 C and 3.3 V and then holds both rows over -40 to 85 C. In the fresh-clone CI run of dd5e3f3 (extracted csa core, the other blocks as schematics) its second readings lay within 0.33% of what the trim procedure predicts from the first, the six mismatch samples at tt included (the procedure's prediction applied to the readings that the trim bench printed). The sign-off runs mismatch samples at tt alone, and the earlier runs with samples at every corner are in the trim failure note.

| corner | codes | peaking after trim | gain after trim | six mismatch samples, gain |
| --- | --- | --- | --- | --- |
| tt | pt 6, gain 9 | 0.967 to 1.019 us | 0.0989 to 0.0994 V/fC | 0.0990 to 0.0997 V/fC at 27 C, all at pt 6, gain 9 |
| slow_cold | pt 2, gain 14 | 1.000 to 1.050 us | 0.0993 to 0.0996 V/fC | not run in the sign-off |
| fast_hot | pt 13, gain 4 | 0.977 to 1.028 us | 0.0988 to 0.0995 V/fC | not run in the sign-off |

## Layout of the project

| folder | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block (`csa`, `csa_bias`, `shaper`, `follower`, `bias`) and `nona.spice`, which wires them |
| `layout/` | the script that draws the csa core, the one that merges its extracted fingers, and the one that draws its picture |
| `model/` | the channel's Verilog-A model |
| `benches/` | ngspice decks and command benches, and the bench fixture |
| `nona/` | the production trim procedure and its code table |
| `testbench/` | the command benches' deck builder and measurements, and the model's parameter extraction |
| `signoff/` | the sign-off configurations of the channel and the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration and report script of `make crossings`, which CI does not run |
| `records/` | the configuration and generators of `make code-table`, `make records` and `make overload-comparison`, which CI does not run |
| `datasheet/` | the datasheet's template and its generator, `make datasheet`, which CI does not run |
| `tests/` | tests, their cases and the planted faults |
| `doc/` | the datasheet and its curves, design review, the crossings report, the overload comparison, the layout's picture and the notes on each design failure |
