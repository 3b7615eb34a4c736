* NONA channel start-up after a supply ramp, the circuit and its measurement
* The deck that includes it sets the ramp's length (ramp) and the run after it (run).
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice
.param supply_start={vdd} aid_gm=300n

* supply ramp
* The ramp starts at supply_start, which is vdd for the operating point that the start-up
* is judged against and 0 V for the ramp itself.
vsup vdd 0 pwl(0 {supply_start} {ramp} {vdd})

* run length, for the control block
vramp_time ramp_time 0 {ramp}
vrun_time run_time 0 {run}

* detector, 10 pF and leakage
cdet in vdd 10p
bleak 0 in i = 200p * pow(5, (temper - 27) / 58)

* bench pins
vvref vref_source 0 {vref}
rvref vref_source vref 100
rtest test 0 50
cout out 0 10p

* codes pt = 8, gain = 8, tied to the ramping supply
rpt0 pt0 0 1k
rpt1 pt1 0 1k
rpt2 pt2 0 1k
rpt3 pt3 vdd 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k
rgain2 gain2 0 1k
rgain3 gain3 vdd 1k

* weak-inversion slope of the reset tail's diode, n = 1.35 at all three corners
* The extracted core renumbers its devices, so the tail current is read from the diode's
* gate, and 2% of it is 0.5 mV at -40 C.
bslope slope 0 v = 1.35 * 8.617333e-5 * (temper + 273.15)

Xaid in xdut.amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xdut.xchannel.hold xdut.xchannel.early xdut.xchannel.boost xdut.xchannel.powerup
+ xdut.xchannel.ireplica xdut.xchannel.ipowerup xdut.xchannel.xcsa.near
+ xdut.xchannel.xcsa.high_low xdut.xchannel.xcsa.running vdd power_up_aid
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona

* nodes and currents of the operating point and the ramp, each as a signal proportional to it
* A .save line outlasts reset, so the ladder's own operating point carries the currents and no
* second one is solved for them. The power-up path's own current after start-up is read from
* the bias block's switches and its reset tail output, which stay schematic devices when the
* csa core is extracted.
.save all @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids]
+ @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]

.control
set num_threads=1
* operating point
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
.include $ROOT/benches/operating_point.control

* currents at the operating point
let op_idd = -i(vsup)
let op_bleed = v(xdut.xchannel.xcsa.sbleed)
let op_load = v(xdut.xchannel.xcsa.sload)
let op_ref_csa = 2*@n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
let op_ref_shaper = 7*abs(@n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids]) - abs(@n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids])
let op_ref_follower = 2*@n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
let op_reset_v = v(xdut.xchannel.ireset)
let op_reset = 1
let op_vbleed = v(xdut.xchannel.vbleed)
let op_vload = v(xdut.xchannel.vload)
let op_vcascode = v(xdut.xchannel.vcascode)
let op_vbuffer = v(xdut.xchannel.vbuffer)
let op_sdiode = v(xdut.xchannel.xcsa.sdiode)
let op_vcomp = v(xdut.xchannel.xcsa.vcomp)
let ramp_end = v(ramp_time)
let tstop = v(ramp_time) + v(run_time)
set op_plot = $curplot

* power-up path's current after start-up
* The csa's share is read from the bias block's tail output by the csa's device widths, because
* the extracted core's devices are renumbered: the reset tail's ten-fold diode (nine tenths of
* the output), the slow-loop diode's four-fold current (3/13 of it more) and the detectors'
* sinks (4.5/13). The bias block's timers stop once their ramps reach vdd, and its switched
* units are read directly.
let tail_output = 0
foreach unit 1 2 3 4 5
  let tail_output = tail_output + abs(@n.xdut.xchannel.xbias.xtail_out{$unit}b.xm.nsg13_hv_pmos[ids])
end
let switches = abs(@n.xdut.xchannel.xbias.xkick_units.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xchannel.xbias.xreplica_units.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xchannel.xbias.xslow_switch.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xchannel.xbias.xpowerup_switch.nsg13_hv_pmos[ids])
let idle = tail_output*(0.9 + 3/13 + 4.5/13) + switches
let nanoamps = idle*1e9
echo "powerup_idle_na = $&nanoamps"

* supply ramp from zero
* Both aids are off, so the ramp starts from a circuit at 0 V. The input node's charge is
* tens of fC on 10 pF, and the default abstol and chgtol end the run with timestep too small.
alterparam supply_start=0
alterparam aid_gm=0
reset
option gmin=$gmin_now abstol=1e-13 chgtol=1e-16
let stop_time = {$op_plot}.tstop
let step = stop_time/2000
let maximum_step = stop_time/400
tran $&step $&stop_time 0 $&maximum_step

* run reached its end
let reached = time[length(time) - 1]
let stop_time = {$op_plot}.tstop
if reached < stop_time*0.999
  let us = reached*1e6
  echo "the run stopped at $&us us, so it gives no figure"
  quit 1
end

* curve for the datasheet, supply, csa output and bleed current against its final value
let bleed_share = v(xdut.xchannel.xcsa.sbleed)/{$op_plot}.op_bleed
set wr_singlescale
wrdata startup.data v(vdd) v(xdut.amp) bleed_share
unset wr_singlescale

let idd = -i(vsup)
let bleed = v(xdut.xchannel.xcsa.sbleed)
let load = v(xdut.xchannel.xcsa.sload)
let ref_csa = 2*@n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
let ref_shaper = 7*abs(@n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids]) - abs(@n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids])
let ref_follower = 2*@n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
* reset tail from its diode's gate, exponential in weak inversion
let reset = exp((v(xdut.xchannel.ireset) - {$op_plot}.op_reset_v)/v(slope))
let amp = abs(v(xdut.amp) - v(vref))/30m
let end_from = stop_time*0.98
let end_to = stop_time
let ramp_end = {$op_plot}.ramp_end

* interval start, the last release of hold
* Counted from the ramp's end. With a slow ramp the csa may let go before the supply has
* finished, which gives a negative time.
let hold_level = v(xdut.xchannel.hold) - v(vdd)/2
meas tran hold_release when hold_level=0 fall=last
let us = (hold_release - ramp_end)*1e6
echo "interval_start_us = $&us"

* hand-over at the interval's end
let powerup_level = v(xdut.xchannel.powerup) - v(vdd)/2
meas tran handover when powerup_level=0 fall=last
let us = (handover - ramp_end)*1e6
echo "handover_us = $&us"
foreach name vbleed vload vcascode vbuffer
  meas tran at_handover find v(xdut.xchannel.$name) at=$&handover
  let millivolts = (at_handover - {$op_plot}.op_$name)*1e3
  echo "handover_{$name}_mv = $&millivolts"
end
foreach name sdiode vcomp
  meas tran at_handover find v(xdut.xchannel.xcsa.$name) at=$&handover
  let millivolts = (at_handover - {$op_plot}.op_$name)*1e3
  echo "handover_{$name}_mv = $&millivolts"
end

* pull-down firings, rises of its mirror's gate through 0.45 V
let firing = v(xdut.xchannel.xcsa.pulldiode) gt 0.45
let samples = length(firing)
let rises = (firing[1, samples - 1] - firing[0, samples - 2]) gt 0.5
let fires = mean(rises)*length(rises)
echo "pulldown_fires = $&fires"

* each current within 2% of its operating-point value from some time on
* A figure counts from the ramp's end, and an item that was settled before it counts as 0.
let ok = 1
let worst = 0
foreach name idd bleed load ref_csa ref_shaper ref_follower reset
  let dev = abs($name/{$op_plot}.op_$name - 1)/0.02
  meas tran end_dev max dev from=$&end_from to=$&end_to
  if end_dev < 1
    let last = -1
    meas tran last when dev=1 cross=last
    let us = max(0, last - ramp_end)*1e6
    echo "settle_{$name}_us = $&us"
    let worst = max(worst, us)
  else
    let percent = end_dev*2
    echo "$name is $&percent percent away from its operating point at the end of the run"
    let ok = 0
  end
end

* csa output within 30 mV of vref from some time on
let dev = amp
meas tran end_dev max dev from=$&end_from to=$&end_to
if end_dev < 1
  let last = -1
  meas tran last when dev=1 cross=last
  let us = max(0, last - ramp_end)*1e6
  echo "settle_amp_us = $&us"
  let worst = max(worst, us)
else
  let millivolts = end_dev*30
  echo "the csa output is $&millivolts mV from vref at the end of the run"
  let ok = 0
end

if ok > 0
  echo "settle_us = $&worst"
end
.endc
