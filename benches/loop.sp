* NONA loop gains: preamplifier, continuous reset and shaper, each opened by a probe
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice
.param cdet=10p
.param preamp_voltage=0 preamp_current=0 reset_voltage=0 reset_current=0
.param shaper_voltage=0 shaper_current=0
.param boosted=0 power_up_g=1m

* A probe sits in a loop between its driving node and its driven node. A run with the series
* source at 1 V and a run with the shunt current at 1 A give Middlebrook's double injection.
* With both at zero the probe is a plain wire, so one channel serves all three loops.
.subckt probe driver driven voltage=0 current=0
Vprobe driver driven dc 0 ac {voltage}
Iprobe 0 driven dc 0 ac {current}
.ends probe

* supplies, reference, codes
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8

* detector, load and aid
Xdetector in vdd detector cdet={cdet}
Cload out 0 10p
Xaid in amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xchannel.hold xchannel.early xchannel.boost xchannel.powerup xchannel.ireplica
+ xchannel.ipowerup xchannel.xcsa.far_low xchannel.xcsa.near xchannel.xcsa.high_low
+ xchannel.xcsa.running vdd power_up_aid g={power_up_g}
* preamplifier loop between the csa output and Cf, reset loop between the csa output and the
* reset pair's gate, shaper loop between its output and Rf, Cf2
Xpreamp amp feedback probe voltage={preamp_voltage} current={preamp_current}
Xreset amp sense probe voltage={reset_voltage} current={reset_current}
Xshaper shaped shaper_feedback probe voltage={shaper_voltage} current={shaper_current}
Xchannel in 0 out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0
+ amp feedback sense shaped shaper_feedback channel

* boost phase of the power-up interval: early low, boost and powerup high
* These nets are outputs of small inverters in the bias block, and with boosted=1 these 1 Ohm
* sources override them. With boosted=0 they carry nothing.
Bforce_early xchannel.early 0 I={boosted}*v(xchannel.early)
Bforce_boost xchannel.boost 0 I={boosted}*(v(xchannel.boost) - v(vdd))
Bforce_powerup xchannel.powerup 0 I={boosted}*(v(xchannel.powerup) - v(vdd))

.param aid_gm=300n

.control
set num_threads=1
* operating point
set amp_node = amp
set bleed_node = xchannel.vbleed
set bias_node = xchannel.ibias_csa
.include $ROOT/benches/operating_point.control

save v(vref) v(amp) v(feedback) v(sense) v(shaped) v(shaper_feedback)
+ i(v.xpreamp.vprobe) i(v.xreset.vprobe) i(v.xshaper.vprobe)

* preamplifier loop
alterparam preamp_voltage=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let tv = -v(amp)/v(feedback)
set voltage_plot = $curplot
alterparam preamp_voltage=0
alterparam preamp_current=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let ti = -i(v.xpreamp.vprobe)/(1 + i(v.xpreamp.vprobe))
let preamp_loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
set preamp_plot = $curplot
alterparam preamp_current=0

* reset loop
alterparam reset_voltage=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let tv = -v(amp)/v(sense)
set voltage_plot = $curplot
alterparam reset_voltage=0
alterparam reset_current=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let ti = -i(v.xreset.vprobe)/(1 + i(v.xreset.vprobe))
let reset_loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
set reset_plot = $curplot
alterparam reset_current=0

* shaper loop
alterparam shaper_voltage=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let tv = -v(shaped)/v(shaper_feedback)
set voltage_plot = $curplot
alterparam shaper_voltage=0
alterparam shaper_current=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let ti = -i(v.xshaper.vprobe)/(1 + i(v.xshaper.vprobe))
let shaper_loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
set shaper_plot = $curplot
alterparam shaper_current=0

* reset loop held in the boost phase
* The power-up aid would hold the boosted nets and currents at their idle levels, so it goes.
alterparam boosted=1
alterparam power_up_g=0
reset
option gmin=$gmin_now
op
let boosted_offset_mv = (v(amp) - v(vref))*1000
echo "reset_boosted_offset_mv = $&boosted_offset_mv"
set offset_plot = $curplot
alterparam reset_voltage=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let tv = -v(amp)/v(sense)
set voltage_plot = $curplot
alterparam reset_voltage=0
alterparam reset_current=1
reset
option gmin=$gmin_now
ac dec 20 10 1g
let ti = -i(v.xreset.vprobe)/(1 + i(v.xreset.vprobe))
let boosted_loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alterparam reset_current=0

* margins at the last unity crossing, phase folded into (-360, 0]
let gain1 = db({$preamp_plot}.preamp_loop)
let gain2 = db({$reset_plot}.reset_loop)
let gain3 = db({$shaper_plot}.shaper_loop)
let gain4 = db(boosted_loop)
let phase1 = 180/pi*cph({$preamp_plot}.preamp_loop)
let phase2 = 180/pi*cph({$reset_plot}.reset_loop)
let phase3 = 180/pi*cph({$shaper_plot}.shaper_loop)
let phase4 = 180/pi*cph(boosted_loop)
meas ac crossing1 when gain1=0 fall=last
meas ac crossing2 when gain2=0 fall=last
meas ac crossing3 when gain3=0 fall=last
meas ac lag1 find phase1 at=crossing1
meas ac lag2 find phase2 at=crossing2
meas ac lag3 find phase3 at=crossing3
* a failed meas keeps its old value, so the boosted one starts from a mark that no run gives
let crossing4 = -1
let lag4 = 1e9
meas ac crossing4 when gain4=0 fall=last
meas ac lag4 find phase4 at=crossing4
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
* the boosted margin only where the csa output sits inside the operating-point aid's dead zone
let boosted_offset_mv = {$offset_plot}.boosted_offset_mv
if crossing4 > 0 and lag4 < 1e9 and abs(boosted_offset_mv) < 70
  let reset_boosted_margin_deg = 180 + lag4 - 360*ceil(lag4/360)
  let reset_boosted_crossing_hz = crossing4
  echo "reset_boosted_margin_deg = $&reset_boosted_margin_deg"
  echo "reset_boosted_crossing_hz = $&reset_boosted_crossing_hz"
else
  echo "no boosted reset margin: offset $&boosted_offset_mv mV, crossing $&crossing4 Hz"
end
.endc
.end
