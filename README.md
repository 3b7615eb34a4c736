# NONA

NONA is one charge-sensitive readout channel for a PIN photodiode on a BGO scintillator, built as a hard macro in IHP SG13G2 on the 3.3 V sg13_hv devices. A charge of 0 to 8000 e- on the detector gives a positive pulse at the output that peaks 1.0 us later with a height of 0.1 V/fC. Two static 4-bit codes trim the peaking time and the gain at test. Its main figure is noise, at most 300 e- rms from a 10 pF detector at 1.0 us peaking over -40 to 85 C and 2.7 to 3.6 V.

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
make sim BENCH=pulse     # the channel's 2000 e- pulse at the typical corner
make test                # the trim procedure's and the measurements' tests
```

`make sim BENCH=NAME CORNER=slow_cold` runs any other bench at any corner, and `make signoff` runs the whole sign-off as CI does.

## What the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice with OSDI | every simulation |
| IHP SG13G2 PDK under `PDK_ROOT` | device models |
| Python 3 with numpy and pytest | command benches, trim procedure, tests |
| Python 3 with the `klayout` module (`$PYTHON_EXE`) | draws the csa core with the kit's PCells |

`.ci/run` installs make, git, numpy and pytest, prints the pending list, runs `make test`, draws and extracts the csa core with `make layout`, and then runs `signoff run` on each configuration in `signoff/`.

## Ports

| pin | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground. The input transistor's source is at vdd, so white noise on vdd must stay under 25.9 nV/√Hz from 100 Hz to 100 MHz, which would add 100 e- rms (enc bench, tt, schematic) |
| vref | input | 1.2 V | reference for the csa output and the shaper baseline. It drives gates only |
| in | input | about vdd - 0.6 V | detector anode. The detector's cathode must be decoupled to vdd, not to ground |
| test | input | 0 V, 2 mV step | a 2 mV step through the 0.16 pF test capacitor gives 2000 e- |
| pt[3:0] | input | vdd CMOS, static | peaking-time code, 8 is the design centre |
| gain[3:0] | input | vdd CMOS, static | gain code, 8 is the design centre |
| out | output | about vref + 0.75 V baseline | positive pulse, up to 0.15 V, into 10 pF |

## Results

Every figure below comes from the schematic with estimated wire loads, in the `signoff run signoff/nona.toml` that `.ci/run` made on a fresh clone at commit bc20107, which ended SIGNOFF OPEN in 22 minutes on 8 cores. No block is drawn yet, so nothing here is from an extracted layout, and the Verilog-A model is not built. The rows marked ours are the project's own, not the specification's. The supply noise limit in the port table comes from the enc bench's supply-to-output transfer at tt in the same run.

| row | limit | figure | corner | status | source | run |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | 27.2 to 33.2 mV | 29.49 mV | tt | met | schematic | CI run of bc20107 |
| function | 21.1 to 39.3 mV | 28.10 to 30.90 mV | all three | met | schematic | CI run of bc20107 |
| enc | at most 300 e- rms | 246.8 e- rms worst (150 to 247) | slow_cold, 85 C | met | schematic | CI run of bc20107 |
| enc_stretch | at most 200 e- rms | 186.7 e- rms | tt | met (stretch) | schematic | CI run of bc20107 |
| peaking | 0.94 to 1.06 us | 0.956 to 1.050 us | all, -40 to 85 C | met | schematic | CI run of bc20107 |
| gain | 0.097 to 0.103 V/fC | 0.0964 to 0.1005 V/fC | tt and slow_cold at 85 C miss | unmet, pending | schematic | CI run of bc20107 |
| gain_mismatch | 0.097 to 0.103 V/fC | 0.0980 to 0.0983 V/fC | tt, six samples | met | schematic | CI run of bc20107 |
| gain_untrimmed | 0.085 to 0.115 V/fC | 0.0930 to 0.1068 V/fC | all three | met (stretch) | schematic | CI run of bc20107 |
| selftest_charge | 1700 to 2300 e- | 1821 to 2209 e- | all three | met (stretch) | schematic | CI run of bc20107 |
| linearity | at most 1% of full scale | 0.021% worst | slow_cold | met | schematic | CI run of bc20107 |
| preamp_pm | at least 55 deg | 89.0 deg worst | slow_cold, 2 pF | met | schematic | CI run of bc20107 |
| shaper_pm | at least 55 deg | 96.6 deg worst | slow_cold | met | schematic | CI run of bc20107 |
| reset_pm | at least 55 deg | 85.3 deg worst | slow_cold, 85 C | met | schematic | CI run of bc20107 |
| startup | at most 20 us | 391 us at fast_hot; no figure at tt and slow_cold, where the csa has not started by the end of the 400 us run | -40 C | unmet, pending | schematic | CI run of bc20107 |
| supply_current | at most 0.6 mA | 0.509 mA | tt | met | schematic | CI run of bc20107 |
| model_agreement | at most 3% | no model yet | | not built, pending | none | none |
| reset_decay_31pa (ours) | 8 to 12 us | 9.83 to 13.77 us | slow_cold misses | unmet, pending | schematic | CI run of bc20107 |
| reset_decay_1na (ours) | 8 to 12 us | 9.18 to 12.16 us | slow_cold misses | unmet, pending | schematic | CI run of bc20107 |
| gain_step (ours) | 1.6 to 3.2% | 2.23 to 2.28% | all three | met | schematic | CI run of bc20107 |

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

## Drawn core

The csa core (`cells/csa.spice`) is drawn by `layout/csa.py` with the kit's PCells and checked by `signoff/csa.toml`: 169.9 x 97.6 um (16583 um²), no DRC error in the kit's deck, and an LVS match. Every channel bench now simulates its extraction, Magic's netlist with its 206 transistor fingers merged into one device per transistor or pair of dummies (`layout/merge.py`), which holds 770 fF of wiring. The pulse bench at tt gives 29.38 mV on it against 29.72 mV on the same schematic. The extraction finds 2.33 fF between in and fb, all of it inside the capacitor array, mostly the fringe of the Cf units' top plates onto their own bottom plates; see `doc/failures/layout.md`. `doc/csa_layout.png` (`make layout-png`) shows the layout.

## Trim

The tester injects 2000 e- through its own 1 pF calibration capacitor at 27 C and 3.3 V and takes two readings. The first, at both codes 8, gives the output's height and peaking time, and `python3 -m nona.trim readings.csv` returns pt from it. The tester applies pt, keeps gain 8, reads the height again and adds that row to the file. The procedure then returns both codes, with the gain code solved from the second reading, because the pt code moves the gain by up to 4% in a way no table holds. A die whose pt stays 8 needs no second reading. The file has one reading a row:

| column | content |
| --- | --- |
| die | the die's name |
| pt, gain | the codes the reading was taken at |
| amplitude_mv | pulse height above the baseline, mV |
| peaking_us | time from the charge step to the peak, us |
| charge_e | injected charge, electrons |

The procedure refuses a missing, swapped or garbled reading, a second reading at other codes than the ones it returned, and a second reading that does not follow the first (more than 5% off its predicted peaking or 6% off the first height). Its tables of each code's gain and peak are fitted to the trim bench's code table at the typical corner.

## Layout of the project

| folder | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block (`csa`, `shaper`, `follower`, `bias`) and `nona.spice`, which wires them |
| `layout/` | the script that draws the csa core, the one that merges its extracted fingers, and the one that draws its picture |
| `benches/` | ngspice decks and command benches, and the bench fixture |
| `nona/` | the trim procedure, the measurements and the command benches' deck builder |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, their cases and the planted faults |
| `doc/` | design review and the notes on each design failure |
