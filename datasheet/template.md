# NONA datasheet

This file is generated whole by `make datasheet` (`datasheet/generate.py`) from the template `datasheet/template.md` and the sign-off run named under Electrical characteristics. Edit the template and rerun, never this file.

NONA is one charge-sensitive readout channel for a PIN photodiode on a BGO scintillator, built as a hard macro in IHP SG13G2 on the 3.3 V sg13_hv devices. A fast charge of 0 to 8000 e- on the detector, such as the tester's step through its 1 pF calibration capacitor, gives a positive pulse at `out` that peaks 1.0 us later with a height of 0.1 V/fC, into the 10 pF sampling capacitor of an ADC. The detector's own pulse, with the 0.3 us decay of BGO, comes out about {{bgo_less}} lower and peaks about {{bgo_later}} us later (Detector, under Application notes). Its main figure is noise, at most 300 e- rms from a 10 pF detector at 1.0 us peaking from -40 to 85 C and 2.7 to 3.6 V.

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

The figures below come from the `signoff run` of `signoff/nona.toml` at commit {{commit}}, {{made_by}}, which ended SIGNOFF {{verdict}}. Each row is simulated at the three corners below, and a row over temperature keeps the corner's process and supply and moves its temperature to -40, 27 and 85 C. Typical is tt at 27 C. Trim is applied at 27 C and 3.3 V at each process corner, as the tester does, and then held over supply and temperature. Noise comes from `.noise` and is an estimate.

{{corners}}

The source column says what was simulated. "extracted core" is the csa core's extracted netlist (Magic's, with the parallel fingers merged) together with the schematics of csa_bias, shaper, follower and bias, which keep their estimated wire loads. signoff's own table labels these rows "schematic" because most of the channel is still schematic. "schematic" is schematics alone, and "model" is the Verilog-A model, with its parameters taken from block runs at the same corner in the model bench. Rows marked "ours" are the project's own, not the specification's, and "printed" figures are bench outputs that no row judges.

{{characteristics}}

Rows that this run does not meet, with the reasons that the pending list gives:

{{open_rows}}

### Trim at each corner

The trim bench trims each process corner as the tester does, at 27 C and 3.3 V with 2000 e- through a 1 pF calibration capacitor, and the same codes are then held at the corner's own supply and temperature. The code ranges are read at the tester's condition at each process corner, with the other code at 8.

{{trim_codes}}

The full pt and gain code tables at each corner, the linearity over 42 charges from 50 to 8000 e- and a synthetic lot trimmed by the production procedure are longer than a sign-off run allows. They run on the Verilog-A model (`make records`) and are in [Records on the model](records.md), which names its own run.

## Curves

The output pulse for 500, 2000 and 8000 e- of BGO charge at the trimmed codes, from the linearity bench at each corner's own supply and temperature. At tt the heights are {{pulse_heights}}. The three corners lie almost on top of each other, since each is trimmed to the same gain and peaking time.

![Output pulse for 500, 2000 and 8000 e-]({{figures}}/pulse.png)

ENC after trim over temperature at each corner, with the detector's leakage at each temperature and its shot noise.

![ENC over temperature]({{figures}}/enc.png)

Gain and peaking time over each pt code and each gain code. {{code_table}}

![Gain and peaking over the pt code]({{figures}}/pt_code.png)

![Gain and peaking over the gain code]({{figures}}/gain_code.png)

The csa output and the bleed current after a supply ramp at slow_cold and -40 C, from the startup bench.

![Start-up at slow_cold]({{figures}}/startup.png)

The csa output's recovery from 800000 e-, a hundred times full scale, at each corner. {{overload_note}}

![Recovery from 800000 e-]({{figures}}/overload.png)

The drawn csa core, {{core_area}} um², from `make layout-png`.

![csa core layout](csa_layout.png)

## Application notes

### Detector

The PIN photodiode's anode goes to `in`, which sits about 0.6 V below vdd, where the input transistor's gate is. Its cathode takes the reverse bias and must be decoupled to vdd, not to ground, because the input transistor's source is at vdd and any voltage between cathode and vdd is seen as input signal. The benches model the detector as 10 pF with a leakage into `in` of 200 pA at 27 C, five times more every 58 C (31 pA at -40 C, 1 nA at 85 C), together with its shot noise, and a charge pulse with the 0.3 us decay of BGO.

The gain and peaking rows hold for a fast charge, which is how the tester measures them. {{bgo_pulse}} Take the energy scale and the ADC's sampling time from the BGO pulse's figures in the table of electrical characteristics, not from the gain and peaking rows.

The leakage must flow into `in`, as it does from a reverse-biased diode on its anode. The compensation transistor can only sink, and a small standing current into `in` keeps it working when the reset pair's offset is larger than the leakage, as it can be at -40 C. A detector whose current flows out of `in` can't be held. The leakage adds shot noise (48 e- at 200 pA and 1 us, about 107 e- at 1 nA), which is in the ENC figures above.

### Power-up

After a supply ramp the detector carries `in` up with vdd, which leaves the input transistor off. A power-up interval of a few microseconds, timed in the bias block by PTAT currents, pulls `in` down and presets the csa's bias nodes, and at its end it hands the channel over to its own loops. A window after the interval helps the slow loop take over the detector's leakage. The [README's power-up section](../README.md#power-up) lists the phases.

{{startup}} The start-up curve above shows the csa output and the bleed current at slow_cold after the ramp.

{{after_window}}

### Self-test and calibration

The on-chip test capacitor is 16 units of the same 10 fF cap_cmim as Cf and sits in one array with it, so a 2 mV step on `test` puts about 2000 e- on `in`. Its absolute value follows the cap_cmim corner by ±10%. {{selftest}} Since the self-test charge moves with Cf, its output height shows that the channel works but can't calibrate the gain in V/fC. Drive `test` from a low impedance and hold it at 0 V when it is not used.

The gain is calibrated by the tester, which injects a known charge into `in` through its own precision capacitor. Our benches model this as a 1 pF capacitor driven through 50 Ω with 10 ns edges, where a step of 0.32 mV gives 2000 e-. The tester's capacitor adds to the detector capacitance while it is connected.

### Supply noise

The input transistor's source is at vdd, so noise on vdd reaches the input much as noise on the gate does. White noise on vdd of {{supply_noise_typical}} nV/√Hz over 100 Hz to 100 MHz would alone add 100 e- rms at tt and 27 C, and the smallest such figure in this run is {{supply_noise_least}} nV/√Hz at {{supply_noise_where}}. A supply for this channel must stay below that, or be filtered to it, across the same band. The enc bench takes the figure from the supply-to-output transfer at the trimmed codes.

### Trim

Trim needs two readings of the output at 27 C and 3.3 V, each of the pulse height and the time from the charge step to the peak, for 2000 e- through the tester's calibration capacitor:

1. Read the channel at the centre codes, pt 8 and gain 8. The procedure returns pt from this reading.
2. Apply that pt and keep gain at 8, then read the height again. The procedure returns the gain code from the second reading.
3. Apply the gain code. Both codes stay fixed from then on.

The second reading is needed because the pt code moves the gain by up to 4%, by a different amount at each code, and no table predicts it well enough. A die whose pt stays at 8 needs no second reading. The procedure refuses a missing, swapped or garbled reading and a second reading that doesn't follow the first. The [README's trim section](../README.md#trim) gives the commands and the file of readings.

### Area

Only the csa core is drawn, at {{core_area}} um². The other blocks are still schematics, so the channel's area is an estimate. We sum each block's device area from its netlist (MOS gate and diffusions, rppd body, cap_cmim plate) and scale the undrawn blocks by the drawn core's ratio of its area to its device area, {{area_ratio}}. The channel then comes to about {{area_estimate}} mm², and to at least {{area_least}} um² with no wiring and no space between devices. Most of it is the shaper's rppd strings and Cs array and the gate filters of csa_bias, which pack differently from the transistor-heavy core, so the estimate is rough either way.

{{area_table}}
