# NONA datasheet

This file is generated whole by `make datasheet` (`datasheet/generate.py`) from the template `datasheet/template.md` and the sign-off run named under Electrical characteristics. Edit the template and rerun, never this file.

NONA is one charge-sensitive readout channel for a PIN photodiode on a BGO scintillator, built as a hard macro in IHP SG13G2 on the 3.3 V sg13_hv devices. A fast charge of 0 to 8000 e- on the detector, such as the tester's step through its 1 pF calibration capacitor, gives a positive pulse at `out` that peaks 1.0 us later with a height of 0.1 V/fC, into the 10 pF sampling capacitor of an ADC. The detector's own pulse, with the 0.3 us decay of BGO, comes out about 8% lower and peaks about 0.4 us later (Detector, under Application notes). Its main figure is noise, at most 300 e- rms from a 10 pF detector at 1.0 us peaking from -40 to 85 C and 2.7 to 3.6 V.

The preamplifier has no feedback resistor. A Krummenacher pair compares its output with vref and removes the signal charge from the 50 fF feedback capacitor with a decay constant near 10 us. A separate transistor, held by a slow loop on its own gate capacitor, carries the detector leakage, so the decay does not follow the leakage. A CR-RC shaper of equal time constants follows, with its gain set by switched input branches and its time constants by switched resistor segments. Two static 4-bit codes, pt and gain, trim the peaking time and the gain at test. There is no clock and no logic, since each code bit drives its own switches.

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

| block | content |
| --- | --- |
| csa (drawn core) | PMOS input transistor with its source at vdd, cascode, active-cascode load, Cf and the test capacitor in one cap_cmim array, Krummenacher pair and mirror, slow leakage loop with its compensation transistor, PMOS buffer |
| csa_bias | the csa's reference branches and the low-pass filters on its sink and cascode gates |
| shaper | NMOS-input folded cascode with a CR-RC network on rppd and cap_cmim, gain and pt switches |
| follower | PMOS source follower into the 10 pF load |
| bias | beta multiplier with start-up, reference currents and the reset tail in steps of the pt code |

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground |
| vref | input | 1.2 V | reference for the csa output and the shaper baseline, drives gates only |
| in | input | about vdd - 0.6 V | detector anode |
| test | input | 0 V, 2 mV step | self-test input, a 2 mV step through the 0.16 pF test capacitor gives 2000 e- |
| pt[3:0] | input | vdd CMOS, static | peaking-time code, 8 is the centre |
| gain[3:0] | input | vdd CMOS, static | gain code, 8 is the centre |
| out | output | about 1.95 V baseline | positive pulse, up to about 0.12 V for 8000 e-, into 10 pF |

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| supply, vdd | 2.7 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| reference, vref | | 1.2 | | V |
| detector capacitance | | 10 | | pF |
| detector leakage into `in` (31 pA at -40 C, 200 pA at 27 C) | | | 1 | nA at 85 C |
| input charge, BGO pulse of 0.3 us decay | 0 | | 8000 | e- |
| load capacitance at `out` | | 10 | | pF |
| trim condition | | 27 C, 3.3 V | | |

The codes are held at vss or vdd. The preamplifier and reset loops are shown stable with detectors of 2 to 20 pF, while every other figure assumes 10 pF.

## Electrical characteristics

The figures below come from the `signoff run` of `signoff/nona.toml` at commit dd5e3f3, made by .ci/run on a fresh clone with an empty HOME, which ended SIGNOFF OPEN. Each row is simulated at the three corners below, and a row over temperature keeps the corner's process and supply and moves its temperature to -40, 27 and 85 C. Typical is tt at 27 C. Trim is applied at 27 C and 3.3 V at each process corner, as the tester does, and then held over supply and temperature. Noise comes from `.noise` and is an estimate.

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 2.7 V | -40 C | wcs |
| fast_hot | ff | 3.6 V | 85 C | bcs |

The source column says what was simulated. "extracted core" is the csa core's extracted netlist (Magic's, with the parallel fingers merged) together with the schematics of csa_bias, shaper, follower and bias, which keep their estimated wire loads. signoff's own table labels these rows "schematic" because most of the channel is still schematic. "schematic" is schematics alone, and "model" is the Verilog-A model, with its parameters taken from block runs at the same corner in the model bench. Rows marked "ours" are the project's own, not the specification's, and "printed" figures are bench outputs that no row judges.

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| ENC, 10 pF detector with its leakage | all corners at -40, 27 and 85 C | 148.3 | 182.8 | 241.3 | e- rms | at most 300 | met | extracted core, enc bench |
| ENC at the typical corner (stretch) | tt (3.3 V, 27 C) | 182.8 | 182.8 | 182.8 | e- rms | at most 200 | met (stretch) | extracted core, enc bench |
| Peaking time after trim | all corners at -40, 27 and 85 C, 2000 e- fast charge through the tester's 1 pF | 0.9670 | 0.9912 | 1.050 | us | 0.94 to 1.06 | met | extracted core, trim bench |
| Charge gain after trim | all corners at -40, 27 and 85 C, 2000 e- fast charge through the tester's 1 pF | 0.09880 | 0.09931 | 0.09964 | V/fC | 0.097 to 0.103 | met | extracted core, trim bench |
| Charge gain after trim, mismatch | tt (3.3 V, 27 C), six mismatch samples, 2000 e- fast charge through the tester's 1 pF | 0.09895 |  | 0.09966 | V/fC | 0.097 to 0.103 | met | extracted core, trim bench |
| Charge gain before trim (codes 8, 8) | all corners, 2000 e- fast charge through the tester's 1 pF | 0.09091 | 0.09906 | 0.1077 | V/fC | 0.085 to 0.115 | met (stretch) | extracted core, trim bench |
| Self-test charge, 2 mV step on test | all corners | 1915 | 2109 | 2304 | e- | 1700 to 2300 | missed (stretch) | extracted core, selftest bench |
| Deviation from the best line, 0 to 8000 e- | all corners | 0.01447 | 0.02190 | 0.02190 | % of full scale | at most 1 | met | extracted core, linearity bench |
| Preamplifier phase margin | all corners, 2 pF | 86.78 | 87.09 | 87.45 | deg | at least 55 | met | extracted core, loop bench |
| Preamplifier phase margin | all corners, 20 pF | 89.87 | 90.17 | 90.58 | deg | at least 55 | met | extracted core, loop bench |
| Shaper phase margin | all corners | 96.48 | 97.11 | 98.49 | deg | at least 55 | met | extracted core, loop bench |
| Reset loop phase margin | all corners at -40, 27 and 85 C | 77.39 | 79.71 | 80.87 | deg | at least 55 | met | extracted core, loop bench |
| Start-up after a supply ramp | all corners at -40 C, 10 us ramp | 11.63 |  | 30.94 | us | at most 20 | missed | extracted core, startup bench |
| Supply current | tt (3.3 V, 27 C) | 0.5156 | 0.5156 | 0.5156 | mA | at most 0.6 | met | extracted core, supply bench |
| Output peak, 2000 e- BGO pulse, centre codes | tt (3.3 V, 27 C) | 29.36 | 29.36 | 29.36 | mV | 27.2 to 33.2 | met | extracted core, pulse bench |
| Output peak, 2000 e- BGO pulse, centre codes | all corners | 27.47 | 29.36 | 31.13 | mV | 21.1 to 39.3 | met | extracted core, pulse bench |
| Model against transistors, 2000 e- peak | all corners | 0.7729 | 0.7729 | 1.111 | % | at most 3 | met | model, against the extracted core, model bench |
| Recovery from 800000 e- (ours) | all corners | 1057 | 2289 | 3207 | us | at most 200 | missed | extracted core, overload bench |
| Start-up after a supply ramp, mismatch (ours) | slow_cold at -40 C, six mismatch samples, 10 us ramp | 20.26 |  | 46.60 | us | at most 20 | missed | extracted core, startup bench |
| Start-up after a slow supply ramp (ours) | slow_cold at -40 C, 1 ms ramp | no figure |  |  | us | at most 20 | not measured | extracted core, startup_slow_ramp bench |
| csa output within 30 mV after a ramp at 85 C (ours) | fast_hot at 85 C, 10 us ramp | 43.47 |  | 43.47 | us | at most 300 | met | extracted core, startup_hot bench |
| Pull-down firings after a ramp at 85 C (ours) | fast_hot at 85 C, 10 us ramp | 1.000 |  | 1.000 | firings | at most 1 | met | extracted core, startup_hot bench |
| Reset decay constant, 31 pA leakage (ours) | all corners | 8.738 | 9.818 | 10.45 | us | 8 to 12 | met | extracted core, csa bench |
| Reset decay constant, 1 nA leakage (ours) | all corners | 8.124 | 9.279 | 9.845 | us | 8 to 12 | met | extracted core, csa bench |
| csa output offset from vref, mismatch (ours) | slow_cold at -40 C, six mismatch samples | -5.331 |  | 3.768 | mV | -20 to 20 | met | extracted core, reset_offset bench |
| Gain step from code 7 to 8 (ours) | all corners | 2.230 | 2.260 | 2.283 | % | 1.6 to 3.2 | met | schematic, shaper bench |
| Model output peak, 2000 e- BGO pulse, centre codes (ours) | tt (3.3 V, 27 C) | 29.65 | 29.65 | 29.65 | mV | 27.2 to 33.2 | met | model, model bench |
| Reset loop phase margin, power-up boost held on (ours) | all corners, 2 pF | 67.31 | 68.52 | 71.04 | deg | at least 45 | met | extracted core, loop bench |
| Reset loop phase margin, power-up boost held on (ours) | all corners, 10 pF | 55.85 | 58.49 | 62.28 | deg | at least 45 | met | extracted core, loop bench |
| Reset loop phase margin, power-up boost held on (ours) | all corners, 20 pF | 46.65 | 49.66 | 53.93 | deg | at least 45 | met | extracted core, loop bench |
| White noise on vdd that adds 100 e- rms (ours) | all corners at -40, 27 and 85 C | 34.7 | 35.3 | 36.5 | nV/√Hz | | printed | extracted core, enc bench |
| Output baseline, trimmed codes (ours) | all corners | 1.842 | 1.951 | 2.059 | V | | printed | extracted core, linearity bench |
| Output peak, 2000 e- BGO pulse, trimmed codes (ours) | all corners | 29.21 | 29.21 | 29.32 | mV | | printed | extracted core, linearity bench |
| Peak time after the charge, 2000 e- BGO pulse, trimmed codes (ours) | all corners | 1.347 | 1.347 | 1.384 | us | | printed | extracted core, linearity bench |

Rows that this run does not meet, with the reasons that the pending list gives:

| row | status | reason, from the pending list |
|---|---|---|
| Self-test charge, 2 mV step on test (selftest_charge) | missed (stretch) | the stretch row selftest_charge reads 2304.0 e- at slow_cold on the extracted core, 0.2% over its 2300 e-, because wcs cap_cmim makes Ctest 10% large against the tester's capacitor and the array adds 7.5 fF of wiring between in and test (4.7% of Ctest); the row is printed and gates nothing |
| Start-up after a supply ramp (startup) | missed | met at tt (11.6 us) and fast_hot (15.8 us) on the extracted core, but at slow_cold the reset tail settles only at 30.9 us after the ramp (fresh-clone CI run of 06be035); the power-up path is built (design review R7 to R17) and eighteen attempts are recorded in the start-up failure note, the last two of which moved the reset tail's diode into 1 um fingers and the replica to 84 units; the reset chain at slow_cold (design review R18, R23) is not mended yet |
| Recovery from 800000 e- (overload_recovery) | missed | after 800000 e- the csa output comes back within 1 mV of its baseline only after 2.29 ms at tt, 3.21 ms at slow_cold and 1.06 ms at fast_hot with the pull-down armed (fresh-clone CI run of 06be035, extracted core); the pull-down never fires, because 800000 e- leave the input transistor on, and the presets that the overload re-arms leave vcomp short (design review R19, R25); not mended yet |
| Start-up after a supply ramp, mismatch (startup_mismatch) | missed | six fixed-seed mismatch samples at slow_cold and -40 C on the extracted core settle at 20.3 to 46.6 us, the reset tail last in each (fresh-clone CI run of 06be035); the nominal run at slow_cold misses the row too (see nona:spec:startup); no attempt on the mismatch itself yet, figures in the start-up failure note |
| Start-up after a slow supply ramp (startup_slow_ramp) | not measured | not measured: on a 1 ms ramp at slow_cold and -40 C the interval ends at about 1.5 V of supply, and while vdd still rises the slow loop's boost and the dip tail switch on and off every few us as `in` follows vdd; ngspice stops at one of these edges with timestep too small at in (at 592 us in the fresh-clone CI run of 06be035, and at 551 to 659 us in three runs with different tolerances recorded in the start-up failure note); the boost would need an analog drive from the dip detector instead of its inverters (design review R20, R24) |

### Trim at each corner

The trim bench trims each process corner as the tester does, at 27 C and 3.3 V with 2000 e- through a 1 pF calibration capacitor, and the same codes are then held at the corner's own supply and temperature. The code ranges are read at the tester's condition at each process corner, with the other code at 8.

| corner | first reading, codes 8, 8 | second reading | codes | peaking, pt 0 and 15 | gain, gain 0 and 15 |
|---|---|---|---|---|---|
| tt | 31.744 mV, 1.0388 us | 31.123 mV, 0.9901 us at pt 6 | pt 6, gain 9 | 0.780 to 1.28 us | 0.0809 to 0.115 V/fC |
| slow_cold | 29.263 mV, 1.2291 us | 28.360 mV, 1.0023 us at pt 2 | pt 2, gain 14 | 0.917 to 1.52 us | 0.0746 to 0.106 V/fC |
| fast_hot | 34.644 mV, 0.8656 us | 34.941 mV, 1.0089 us at pt 13 | pt 13, gain 4 | 0.655 to 1.07 us | 0.0883 to 0.125 V/fC |

The full pt and gain code tables at each corner, the linearity over 42 charges from 50 to 8000 e- and a synthetic lot trimmed by the production procedure are longer than a sign-off run allows. They run on the Verilog-A model (`make records`) and are in [Records on the model](records.md), which names its own run.

## Curves

The output pulse for 500, 2000 and 8000 e- of BGO charge at the trimmed codes, from the linearity bench at each corner's own supply and temperature. At tt the heights are 7.30, 29.2 and 117 mV. The three corners lie almost on top of each other, since each is trimmed to the same gain and peaking time.

![Output pulse for 500, 2000 and 8000 e-](datasheet/pulse.png)

ENC after trim over temperature at each corner, with the detector's leakage at each temperature and its shot noise.

![ENC over temperature](datasheet/enc.png)

Gain and peaking time over each pt code and each gain code. The lines are the code table at tt (`nona/code_table.csv`), and the squares are codes 0 and 15 at 27 C and 3.3 V at each process corner (`make code-ranges`).

![Gain and peaking over the pt code](datasheet/pt_code.png)

![Gain and peaking over the gain code](datasheet/gain_code.png)

The csa output and the bleed current after a supply ramp at slow_cold and -40 C, from the startup bench.

![Start-up at slow_cold](datasheet/startup.png)

The csa output's recovery from 800000 e-, a hundred times full scale, at each corner. All of them run with the pull-down armed, as in the sign-off.

![Recovery from 800000 e-](datasheet/overload.png)

The drawn csa core, 25679 um², from `make layout-png`.

![csa core layout](csa_layout.png)

## Application notes

### Detector

The PIN photodiode's anode goes to `in`, which sits about 0.6 V below vdd, where the input transistor's gate is. Its cathode takes the reverse bias and must be decoupled to vdd, not to ground, because the input transistor's source is at vdd and any voltage between cathode and vdd is seen as input signal. The benches model the detector as 10 pF with a leakage into `in` of 200 pA at 27 C, five times more every 58 C (31 pA at -40 C, 1 nA at 85 C), together with its shot noise, and a charge pulse with the 0.3 us decay of BGO.

The gain and peaking rows hold for a fast charge, which is how the tester measures them. At tt and the trimmed codes, 2000 e- in a BGO pulse give 29.2 mV at 1.35 us after the pulse starts, where the same charge as a fast step gives 31.8 mV at 0.991 us. Over the three corners the BGO pulse is 7.7 to 8.2% lower and peaks 0.36 us later. Take the energy scale and the ADC's sampling time from the BGO pulse's figures in the table of electrical characteristics, not from the gain and peaking rows.

The leakage must flow into `in`, as it does from a reverse-biased diode on its anode. The compensation transistor can only sink, and a small standing current into `in` keeps it working when the reset pair's offset is larger than the leakage, as it can be at -40 C. A detector whose current flows out of `in` can't be held. The leakage adds shot noise (48 e- at 200 pA and 1 us, about 107 e- at 1 nA), which is in the ENC figures above.

### Power-up

After a supply ramp the detector carries `in` up with vdd, which leaves the input transistor off. A power-up interval of a few microseconds, timed in the bias block by PTAT currents, pulls `in` down and presets the csa's bias nodes, and at its end it hands the channel over to its own loops. A window after the interval helps the slow loop take over the detector's leakage. The [README's power-up section](../README.md#power-up) lists the phases.

After a 10 us supply ramp at -40 C, the startup bench waits until the supply current, the csa's bleed, load and reset tail currents and the blocks' reference currents are within 2% of their final values, and the csa output within 30 mV of vref. That takes 11.6 us at tt and 15.8 us at fast_hot, but 30.9 us at slow_cold, where the reset tail comes last, so start-up misses its limit of 20 us at slow_cold. Over six mismatch samples at slow_cold it takes 20.3 to 46.6 us, with the reset tail last, so it misses the limit in mismatch too. A 1 ms ramp gives no figure yet, because ngspice stops 592 us into it with its timestep too small. The table of rows not met above gives the pending list's reason. The start-up curve above shows the csa output and the bleed current at slow_cold after the ramp.

After the interval, the slow loop's window runs on for 64 us at fast_hot and 85 C, and for longer in the cold, since a PTAT current times it. The csa output still moves while the window runs, and `out` swings with it, so a measurement must wait until `out` has settled after the window. In the 3 ms start-up run at fast_hot and 85 C, the interval ends 7.5 us after the ramp and the window 71 us after it, where the csa output steps for the last time. From 73 us on the csa output stays within 5 mV of its final level. The startup bench records the csa output but not `out`, and its runs at -40 C end 50 us after the ramp, before their windows end, so we have no such time for the cold corners yet.

### Self-test and calibration

The on-chip test capacitor is 16 units of the same 10 fF cap_cmim as Cf and sits in one array with it, so a 2 mV step on `test` puts about 2000 e- on `in`. Its absolute value follows the cap_cmim corner by ±10%. In this run it gives 1915 e- at fast_hot and 2304 e- at slow_cold. Since the self-test charge moves with Cf, its output height shows that the channel works but can't calibrate the gain in V/fC. Drive `test` from a low impedance and hold it at 0 V when it is not used.

The gain is calibrated by the tester, which injects a known charge into `in` through its own precision capacitor. Our benches model this as a 1 pF capacitor driven through 50 Ω with 10 ns edges, where a step of 0.32 mV gives 2000 e-. The tester's capacitor adds to the detector capacitance while it is connected.

### Supply noise

The input transistor's source is at vdd, so noise on vdd reaches the input much as noise on the gate does. White noise on vdd of 35.3 nV/√Hz over 100 Hz to 100 MHz would alone add 100 e- rms at tt and 27 C, and the smallest such figure in this run is 34.7 nV/√Hz at slow_cold at 85 C. A supply for this channel must stay below that, or be filtered to it, across the same band. The enc bench takes the figure from the supply-to-output transfer at the trimmed codes.

### Trim

Trim needs two readings of the output at 27 C and 3.3 V, each of the pulse height and the time from the charge step to the peak, for 2000 e- through the tester's calibration capacitor:

1. Read the channel at the centre codes, pt 8 and gain 8. The procedure returns pt from this reading.
2. Apply that pt and keep gain at 8, then read the height again. The procedure returns the gain code from the second reading.
3. Apply the gain code. Both codes stay fixed from then on.

The second reading is needed because the pt code moves the gain by up to 4%, by a different amount at each code, and no table predicts it well enough. A die whose pt stays at 8 needs no second reading. The procedure refuses a missing, swapped or garbled reading and a second reading that doesn't follow the first. The [README's trim section](../README.md#trim) gives the commands and the file of readings.

### Area

Only the csa core is drawn, at 25679 um². The other blocks are still schematics, so the channel's area is an estimate. We sum each block's device area from its netlist (MOS gate and diffusions, rppd body, cap_cmim plate) and scale the undrawn blocks by the drawn core's ratio of its area to its device area, 3.73. The channel then comes to about 0.48 mm², and to at least 147000 um² with no wiring and no space between devices. Most of it is the shaper's rppd strings and Cs array and the gate filters of csa_bias, which pack differently from the transistor-heavy core, so the estimate is rough either way.

| block | state | device area (um²) | area (um²) |
|---|---|---|---|
| csa | drawn | 6892 | 25679, drawn |
| csa_bias | schematic | 28797 | about 110000 |
| shaper | schematic | 87885 | about 330000 |
| follower | schematic | 285 | about 1100 |
| bias | schematic | 4502 | about 17000 |
| channel | | 128361 | about 480000 |
