* NONA loop gains: preamplifier, continuous reset and shaper, each opened by a probe
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice
.param cdet=10p
.param voltage_injection=1 current_injection=0

* A probe opens a loop between its driving node and its driven node. A run with the series
* source at 1 V and a run with the shunt current at 1 A give Middlebrook's double injection.
.subckt probe driver driven
Vprobe driver driven dc 0 ac {voltage_injection}
Iprobe 0 driven dc 0 ac {current_injection}
.ends probe

* supplies, reference, codes
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8

* preamplifier loop, opened between the csa output and Cf
Xdetector1 in1 vdd detector cdet={cdet}
Xprobe1 amp1 feedback1 probe
Xchannel1 in1 0 out1 vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0
+ amp1 feedback1 amp1 shaped1 shaped1 channel
Cload1 out1 0 10p
Xaid1 in1 amp1 vref operating_point_aid

* reset loop, opened between the csa output and the reset pair's gate
Xdetector2 in2 vdd detector
Xprobe2 amp2 sense2 probe
Xchannel2 in2 0 out2 vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0
+ amp2 amp2 sense2 shaped2 shaped2 channel
Cload2 out2 0 10p
Xaid2 in2 amp2 vref operating_point_aid

* shaper loop, opened between its output and Rf, Cf2
Xdetector3 in3 vdd detector
Xprobe3 shaped3 feedback3 probe
Xchannel3 in3 0 out3 vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0
+ amp3 amp3 amp3 shaped3 feedback3 channel
Cload3 out3 0 10p
Xaid3 in3 amp3 vref operating_point_aid

.control
set num_threads=1
save v(vref) v(amp1) v(feedback1) i(v.xprobe1.vprobe) v(amp2) v(sense2) i(v.xprobe2.vprobe) v(shaped3) v(feedback3) i(v.xprobe3.vprobe)

* operating point, with the aid at rest
op
let offset = max(max(abs(v(amp1) - v(vref)), abs(v(amp2) - v(vref))), abs(v(amp3) - v(vref)))
let settled = offset < 20m
if settled = 0
  echo "the csa outputs sit away from vref at the operating point, so no margins"
  quit 1
end

* voltage injection
ac dec 20 10 1g
let tv1 = -v(amp1)/v(feedback1)
let tv2 = -v(amp2)/v(sense2)
let tv3 = -v(shaped3)/v(feedback3)
set voltage_plot = $curplot

* current injection
alterparam voltage_injection=0
alterparam current_injection=1
reset
ac dec 20 10 1g
let ti1 = -i(v.xprobe1.vprobe)/(1 + i(v.xprobe1.vprobe))
let ti2 = -i(v.xprobe2.vprobe)/(1 + i(v.xprobe2.vprobe))
let ti3 = -i(v.xprobe3.vprobe)/(1 + i(v.xprobe3.vprobe))

* loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2)
let loop1 = ({$voltage_plot}.tv1*ti1 - 1)/({$voltage_plot}.tv1 + ti1 + 2)
let loop2 = ({$voltage_plot}.tv2*ti2 - 1)/({$voltage_plot}.tv2 + ti2 + 2)
let loop3 = ({$voltage_plot}.tv3*ti3 - 1)/({$voltage_plot}.tv3 + ti3 + 2)
let gain1 = db(loop1)
let gain2 = db(loop2)
let gain3 = db(loop3)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
let phase3 = 180/pi*cph(loop3)

* margins at the last unity crossing; phase folded into (-360, 0]
meas ac crossing1 when gain1=0 fall=last
meas ac crossing2 when gain2=0 fall=last
meas ac crossing3 when gain3=0 fall=last
meas ac lag1 find phase1 at=crossing1
meas ac lag2 find phase2 at=crossing2
meas ac lag3 find phase3 at=crossing3
let preamp_pm_deg = 180 + lag1 - 360*ceil(lag1/360)
let reset_pm_deg = 180 + lag2 - 360*ceil(lag2/360)
let shaper_pm_deg = 180 + lag3 - 360*ceil(lag3/360)
let preamp_crossing_hz = crossing1
let reset_crossing_hz = crossing2
let shaper_crossing_hz = crossing3
echo "preamp_pm_deg = $&preamp_pm_deg"
echo "preamp_crossing_hz = $&preamp_crossing_hz"
echo "reset_pm_deg = $&reset_pm_deg"
echo "reset_crossing_hz = $&reset_crossing_hz"
echo "shaper_pm_deg = $&shaper_pm_deg"
echo "shaper_crossing_hz = $&shaper_crossing_hz"
.endc
.end
