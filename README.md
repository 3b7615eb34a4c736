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

`.ci/run` installs make, git, numpy and pytest, prints the pending list, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Ports

| pin | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground. The input transistor's source is at vdd, so white noise on vdd must stay under about 25 nV/√Hz across 10 kHz to 1 MHz, where it would add 100 e- (enc bench, tt, schematic) |
| vref | input | 1.2 V | reference for the csa output and the shaper baseline. It drives gates only |
| in | input | about vdd - 0.6 V | detector anode. The detector's cathode must be decoupled to vdd, not to ground |
| test | input | 0 V, 2 mV step | a 2 mV step through the 0.16 pF test capacitor gives 2000 e- |
| pt[3:0] | input | vdd CMOS, static | peaking-time code, 8 is the design centre |
| gain[3:0] | input | vdd CMOS, static | gain code, 8 is the design centre |
| out | output | about vref + 0.75 V baseline | positive pulse, up to 0.15 V, into 10 pF |

## Results

Every figure below comes from the schematic with estimated wire loads. No block is drawn yet, so nothing here is from an extracted layout, and the Verilog-A model is not built. The runs are named in the last column.

RESULTS_TABLE

Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

## Trim

The tester injects 2000 e- through its own 1 pF calibration capacitor at 27 C and 3.3 V with both codes at 8, reads the output's height and peaking time, and runs `python3 -m nona.trim readings.csv`. The procedure returns both codes from tables of each code's gain and peak, fitted to the trim bench's code table at the typical corner. It refuses a missing, swapped or garbled reading.

## Layout of the project

| folder | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block (`csa`, `shaper`, `follower`, `bias`) and `nona.spice`, which wires them |
| `benches/` | ngspice decks and command benches, and the bench fixture |
| `nona/` | the trim procedure, the measurements and the command benches' deck builder |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests, their cases and the planted faults |
| `doc/` | design review and the notes on each design failure |
