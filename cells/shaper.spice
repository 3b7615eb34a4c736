* NONA shaper

* static code inverter
.subckt code_inverter in out vdd vss
Xpull_down out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpull_up out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends code_inverter

* trim switch near vref
* One unit is 4u/0.45u, about 0.9 kOhm at slow_cold with 1.5 V on the gate,
* a fiftieth of the smallest segment it shorts.
.subckt trim_switch a gate b vss width=4u
Xswitch a gate b vss sg13_hv_nmos w={width} l=0.45u ng=1 as={width*0.34u} ad={width*0.34u}
+ ps={2*(width+0.34u)} pd={2*(width+0.34u)}
.ends trim_switch

* rppd segment of a given resistance
* Length per ohm fitted to the kit model at 260 Ohm/sq, 1.2% above w/rsh.
.subckt resistor_segment a b vss r=100k
Xr a b vss rppd w=0.5u l={r*0.512e-6/260} b=0
.ends resistor_segment

* one input unit, Cs in series with the segmented Rs
* The string is six rppd segments because the kit model puts the substrate
* capacitance at the two ends of each, and a megohm string needs it spread.
* That capacitance is about 0.29 pF, area and edge, against 0.73 pF of Cs,
* and it delays the current on its way to the summing node. So r0 sits 15%
* under the plain Rs*Cs value. Both r0 are then set 13% lower still, so that the
* whole channel, with its reset decay and csa rise, peaks at 1.0 us at code 8.
* Segment order from Cs: 0.35, 0.32, 0.35, 0.16, 0.08, 0.04 of r0.
.subckt input_unit buf summing on off short0 short1 short2 short3 vss r0=957k
* 0.7333 pF, one forty-second of Cs, bottom plate on the driven side
Xcapacitor tap0 buf cap_cmim w=22.11u l=22.11u
* fixed part and pt segments
Xsegment0 tap0 tap1 vss resistor_segment r={0.35*r0}
Xsegment1 tap1 tap2 vss resistor_segment r={0.32*r0}
Xsegment2 tap2 tap3 vss resistor_segment r={0.35*r0}
Xsegment3 tap3 tap4 vss resistor_segment r={0.16*r0}
Xsegment4 tap4 tap5 vss resistor_segment r={0.08*r0}
Xsegment5 tap5 end vss resistor_segment r={0.04*r0}
* pt switches
Xshort3 tap1 short3 tap2 vss trim_switch width=4u
Xshort2 tap3 short2 tap4 vss trim_switch width=4u
Xshort1 tap4 short1 tap5 vss trim_switch width=4u
Xshort0 tap5 short0 end vss trim_switch width=4u
* gain switches
* An unused unit is parked at vss, so vref never carries its current.
Xon end on summing vss trim_switch width=4u
Xoff end off vss vss trim_switch width=2u
.ends input_unit

* feedback network Rf parallel Cf2
* Rf switches are 2.27 times the unit's, the ratio of the two r0, so that
* switch resistance moves both time constants alike. The series switch
* stands for the gain switch of the input units.
.subckt feedback_network out summing short0 short1 short2 short3 vdd vss r0=422k
* 2 pF, bottom plate on the output
Xcapacitor summing out cap_cmim w=36.51u l=36.51u
Xsegment0 out tap1 vss resistor_segment r={0.35*r0}
Xsegment1 tap1 tap2 vss resistor_segment r={0.32*r0}
Xsegment2 tap2 tap3 vss resistor_segment r={0.35*r0}
Xsegment3 tap3 tap4 vss resistor_segment r={0.16*r0}
Xsegment4 tap4 tap5 vss resistor_segment r={0.08*r0}
Xsegment5 tap5 end vss resistor_segment r={0.04*r0}
Xshort3 tap1 short3 tap2 vss trim_switch width=9.1u
Xshort2 tap3 short2 tap4 vss trim_switch width=9.1u
Xshort1 tap4 short1 tap5 vss trim_switch width=9.1u
Xshort0 tap5 short0 end vss trim_switch width=9.1u
Xseries end vdd summing vss trim_switch width=9.1u
.ends feedback_network

.subckt shaper buf out fbout vref ibias pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss

* pt drivers, a segment is shorted while its bit is low
Xpt_inverter0 pt0 short0 vdd vss code_inverter
Xpt_inverter1 pt1 short1 vdd vss code_inverter
Xpt_inverter2 pt2 short2 vdd vss code_inverter
Xpt_inverter3 pt3 short3 vdd vss code_inverter

* gain drivers
Xgain_inverter0 gain0 off0 vdd vss code_inverter
Xgain_inverter1 gain1 off1 vdd vss code_inverter
Xgain_inverter2 gain2 off2 vdd vss code_inverter
Xgain_inverter3 gain3 off3 vdd vss code_inverter
Xgain_buffer0 off0 on0 vdd vss code_inverter
Xgain_buffer1 off1 on1 vdd vss code_inverter
Xgain_buffer2 off2 on2 vdd vss code_inverter
Xgain_buffer3 off3 on3 vdd vss code_inverter

* base branch, 34 units always on
Xbase1 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase2 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase3 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase4 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase5 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase6 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase7 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase8 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase9 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase10 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase11 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase12 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase13 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase14 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase15 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase16 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase17 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase18 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase19 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase20 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase21 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase22 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase23 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase24 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase25 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase26 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase27 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase28 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase29 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase30 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase31 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase32 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase33 buf summing vdd vss short0 short1 short2 short3 vss input_unit
Xbase34 buf summing vdd vss short0 short1 short2 short3 vss input_unit

* gain bit 0, one unit
Xgain0_1 buf summing on0 off0 short0 short1 short2 short3 vss input_unit

* gain bit 1, two units
Xgain1_1 buf summing on1 off1 short0 short1 short2 short3 vss input_unit
Xgain1_2 buf summing on1 off1 short0 short1 short2 short3 vss input_unit

* gain bit 2, four units
Xgain2_1 buf summing on2 off2 short0 short1 short2 short3 vss input_unit
Xgain2_2 buf summing on2 off2 short0 short1 short2 short3 vss input_unit
Xgain2_3 buf summing on2 off2 short0 short1 short2 short3 vss input_unit
Xgain2_4 buf summing on2 off2 short0 short1 short2 short3 vss input_unit

* gain bit 3, eight units
Xgain3_1 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_2 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_3 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_4 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_5 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_6 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_7 buf summing on3 off3 short0 short1 short2 short3 vss input_unit
Xgain3_8 buf summing on3 off3 short0 short1 short2 short3 vss input_unit

* feedback
Xfeedback fbout summing short0 short1 short2 short3 vdd vss feedback_network

* bias from the 5 uA reference
* The reference enters at the top of the resistor, so the pin sits 0.35 V
* above the diode and gives the NMOS cascode gate without a second branch.
Xbias_resistor ibias nmos_bias vss resistor_segment r=70k
Xbias_diode nmos_bias nmos_bias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS bias branch, 5 uA
Xbias_sink pmos_cascode_bias nmos_bias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbias_pmos_resistor pmos_bias pmos_cascode_bias vss resistor_segment r=70k
Xbias_pmos_diode pmos_bias pmos_bias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, 42 uA at 27 C, rising with temperature
* Most of the budget goes to the pair. Rf loads the output, so the loop gain
* at 1/tau is about gm over the input units' admittance, near 18. The bias
* block's reference rises faster than T to hold it up when hot.
Xtail tail nmos_bias vss vss sg13_hv_nmos w=64u l=2u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u

* input pair, wide for weak inversion and a low Vgs at slow_cold
Xinput_vref fold_mirror vref tail vss sg13_hv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
Xinput_summing fold_out summing tail vss sg13_hv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* fold sources, 25 uA each
Xsource_mirror fold_mirror pmos_bias vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xsource_out fold_out pmos_bias vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* PMOS cascodes, 5 uA each
Xcascode_mirror mirror pmos_cascode_bias fold_mirror vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xcascode_out out pmos_cascode_bias fold_out vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS cascoded mirror
Xmirror_cascode_in mirror ibias mirror_low vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmirror_cascode_out out ibias out_low vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmirror_in mirror_low mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmirror_out out_low mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends shaper
