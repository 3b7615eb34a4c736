* NONA overload: recovery from 800000 e- (100 times full scale), the circuit and its measurement
* The deck that includes it sets held, 0 for the pull-down armed and 1 for it held off.
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice
.param aid_gm=300n

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100

* detector and overload, a BGO pulse of 128 fC
Xdetector in vdd detector
Xsignal in vdd scintillator charge=1.2817e-13 t0=5u

* pins and load
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8
Rtest test 0 50
Cload out 0 10p

* pull-down held off
* A bench-only override on pulldiode, a net inside the csa: at held = 1 it ties the pull-down
* mirror's gate to vss through 1 Ohm, so XMpulldown sinks nothing from in. At 0 it carries nothing.
Bpulldown_off xdut.xchannel.xcsa.pulldiode 0 I={held}*v(xdut.xchannel.xcsa.pulldiode)
Vheld pulldown_held 0 {held}

* firing threshold, the pull-down's 4u/4u diode at 1 uA
* Half of the 2 uA part, so the 0.3 uA part alone does not count as a firing.
Ithreshold vdd threshold 1u
Xthreshold threshold threshold 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xaid in xdut.amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xdut.xchannel.hold xdut.xchannel.early xdut.xchannel.boost xdut.xchannel.powerup
+ xdut.xchannel.ireplica xdut.xchannel.ipowerup xdut.xchannel.xcsa.near
+ xdut.xchannel.xcsa.high_low xdut.xchannel.xcsa.running vdd power_up_aid
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona

* step marks around the pulse
* Its edges are breakpoints every 100 ns from 3 to 60 us, which hold the step there to what the
* whole run once took. After them the run takes up to 1 us, which alone stopped at vref near the
* pulse, and 2 us stopped at 462 us at slow_cold.
Vmarks marks 0 PULSE(0 1 3u 1n 1n 99n 200n 285)
Rmarks marks 0 1k

* tolerances of the operating point and the transient
* They stand in the netlist, where the ladder's reset keeps them, so that the ladder's op and the
* transient's own point are solved under the same options. The transient needs the tighter
* abstol and chgtol, since the input node's charge is tens of fC.
.option abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
* operating point
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
.include $ROOT/benches/operating_point.control

* checked point
let checked_amp = v(xdut.amp)
let checked_vcomp = v(xdut.xchannel.xcsa.vcomp)
let checked_in = v(in)
let checked_vdd = v(vdd)
let held = v(pulldown_held)
set checked_plot = $curplot
if held > 0.5
  set figure = recovery_without_pulldown_us
else
  set figure = recovery_us
end

* run length
* The recovery ends on the slow loop and takes 1.0 to 3.3 ms today (3.3 ms at slow_cold), so the
* run lasts 4 ms. The output must then stay within 1 mV for the last 0.5 ms. That is about the
* time constant of the last approach at tt (0.8 ms at slow_cold), and the time the slow loop's
* last overshoot took to rise at fast_hot, so an output still passing through the band would
* leave it. Both shrink once the recovery comes near its 200 us.
set run_end = 4m
set window = 0.5m

* transient from the checked point
* ngspice solves the transient's own point again, and with no reset or option change since the
* ladder's op it finds the same one. Under KLU that solution failed, and ngspice's transient-op
* fallback ramped the supplies, which left the channel as after a power-up. A 200 ns maximum
* step stopped with timestep too small just before the pulse at slow_cold.
save v(xdut.amp) v(vref) v(in) v(xdut.xchannel.xcsa.vcomp) v(xdut.xchannel.hold)
+ v(xdut.xchannel.xcsa.pulldiode) v(threshold)
tran 50n $run_end 0 1u

* run reached its end
let samples = length(time)
let reached = time[samples - 1]
if reached < $run_end*0.9999
  let stopped_us = reached*1e6
  echo "no $figure: the transient stopped at $&stopped_us us"
  quit 1
end

* first point against the checked one
set started = 1
let amp_moved_mv = (v(xdut.amp)[0] - {$checked_plot}.checked_amp)*1e3
let vcomp_moved_mv = (v(xdut.xchannel.xcsa.vcomp)[0] - {$checked_plot}.checked_vcomp)*1e3
let in_moved_mv = (v(in)[0] - {$checked_plot}.checked_in)*1e3
let first_amp = v(xdut.amp)[0]
let first_vcomp = v(xdut.xchannel.xcsa.vcomp)[0]
let first_in = v(in)[0]
if abs(amp_moved_mv) > 1
  echo "the transient starts with the csa output at $&first_amp V, $&amp_moved_mv mV from the checked point"
  set started = 0
end
if abs(vcomp_moved_mv) > 1
  echo "the transient starts with vcomp at $&first_vcomp V, $&vcomp_moved_mv mV from the checked point"
  set started = 0
end
if abs(in_moved_mv) > 1
  echo "the transient starts with in at $&first_in V, $&in_moved_mv mV from the checked point"
  set started = 0
end

* baseline before the pulse
meas tran early AVG v(xdut.amp) from=3u to=4u
meas tran baseline AVG v(xdut.amp) from=4u to=5u
let baseline_offset_mv = (baseline - v(vref)[0])*1e3
let drift_mv = (baseline - early)*1e3
let before = time lt 5u
let hold_before = vecmax(v(xdut.xchannel.hold)*before)
set steady = 1
if abs(baseline_offset_mv) > 70
  echo "before the pulse the csa output sits $&baseline_offset_mv mV from vref (at most 70 mV)"
  set steady = 0
end
if abs(drift_mv) > 0.2
  echo "before the pulse the csa output drifts by $&drift_mv mV in 1 us (at most 0.2 mV)"
  set steady = 0
end
let supply = {$checked_plot}.checked_vdd
if hold_before > supply/2
  echo "the power-up interval runs before the pulse (hold reaches $&hold_before V)"
  set steady = 0
end

if $started = 0
  echo "no $figure: the transient does not start from the checked operating point"
else
  if $steady = 0
    echo "no $figure: the channel is not at its operating point before the pulse"
  else

    * curve for the datasheet
    let from_baseline = v(xdut.amp) - baseline
    wrdata overload.data from_baseline

    * last time outside 1 mV of the baseline
    let outside = abs(from_baseline) gt 1m
    let last_outside = vecmax(time*outside)
    let recovery = (last_outside - 5u)*1e6

    * recovery, if the output then stays within 1 mV to the end
    if last_outside < $run_end - $window
      echo "$figure = $&recovery"
    else
      let final_mv = from_baseline[samples - 1]*1000
      let window_us = $window*1e6
      echo "no $figure: the csa output is not within 1 mV of its baseline for the last $&window_us us of the run ($&final_mv mV at its end, last outside $&recovery us after the charge)"
    end

    * pull-down firings, each rise of its gate through the threshold
    let pulldown_armed = {$checked_plot}.held lt 0.5
    if pulldown_armed
      let firing = v(xdut.xchannel.xcsa.pulldiode) gt v(threshold)
      let later = firing[1, samples - 1]
      let earlier = firing[0, samples - 2]
      let rises = (later - earlier) gt 0.5
      let fires = mean(rises)*length(rises)
      echo "pulldown_fires = $&fires"
    end
  end
end
.endc
