* NONA overload: recovery from 800000 e- (100 times full scale) with and without the pull-down
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice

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

* pull-down held off in the second run
* A bench-only override on pulldiode, a net inside the csa: at hold_g = 1 S it ties the
* pull-down mirror's gate to vss, so XMpulldown sinks nothing from in. At 0 it carries nothing.
Bpulldown_off xdut.xchannel.xcsa.pulldiode 0 I={hold_g}*v(xdut.xchannel.xcsa.pulldiode)

* firing threshold, the pull-down's 4u/4u diode at 1 uA
* Half of the 2 uA part, so the 0.3 uA part alone does not count as a firing.
Ithreshold vdd threshold 1u
Xthreshold threshold threshold 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xaid in xdut.amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xdut.xchannel.hold xdut.xchannel.early xdut.xchannel.boost xdut.xchannel.powerup
+ xdut.xchannel.ireplica xdut.xchannel.ipowerup xdut.xchannel.xcsa.far_low xdut.xchannel.xcsa.near
+ xdut.xchannel.xcsa.high_low xdut.xchannel.xcsa.running vdd power_up_aid
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona

.param aid_gm=300n hold_g=0

.control
set num_threads=1
* operating point
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
.include $ROOT/benches/operating_point.control

* transient settings
* With ngspice's default Sparse solver, every maximum step and tolerance we tried stopped some
* run with timestep too small, every node nan, before the pulse, as the shaper came out of its
* rail or around the power-up interval. KLU with the tighter abstol and chgtol and a 200 ns
* step carried both runs through at the three corners. reset drops the options set here, so
* each run sets them again. The recovery ends on the slow loop, which takes milliseconds.
set run_end = 5m

foreach run 1 2
  if $run = 1
    set figure = recovery_us
  else
    set figure = recovery_without_pulldown_us
    alterparam hold_g=1
    reset
    option gmin=$gmin_now
  end
  option klu abstol=1e-13 chgtol=1e-16
  save v(xdut.amp) v(vref) v(xdut.xchannel.xcsa.pulldiode) v(threshold)
  tran 50n $run_end 0 200n

  * run reached its end
  let samples = length(time)
  let reached = time[samples - 1]
  if reached < $run_end*0.9999
    let stopped_us = reached*1e6
    echo "no $figure: the transient stopped at $&stopped_us us"
  else

    * operating point reached, baseline still
    let offset = abs(v(xdut.amp)[0] - v(vref)[0])
    meas tran early AVG v(xdut.amp) from=3u to=4u
    meas tran baseline AVG v(xdut.amp) from=4u to=5u
    if offset > 70m or abs(baseline - early) > 0.2m
      echo "no $figure: the channel is not at its operating point before the pulse"
    else

      * curve for the datasheet
      let from_baseline = v(xdut.amp) - baseline
      wrdata overload_$run.data from_baseline

      * last time outside 1 mV of the baseline
      let outside = abs(v(xdut.amp) - baseline) gt 1m
      let last_outside = vecmax(time*outside)
      let recovery = (last_outside - 5u)*1e6

      * recovery, if the output then stays within 1 mV for the last millisecond
      if last_outside < $run_end - 1m
        echo "$figure = $&recovery"
      else
        let final_mv = (v(xdut.amp)[samples - 1] - baseline)*1000
        echo "no $figure: the csa output is not within 1 mV of its baseline for the last 1 ms of the run ($&final_mv mV at its end)"
      end

      * pull-down firings, each rise of its gate through the threshold
      if $run = 1
        let firing = v(xdut.xchannel.xcsa.pulldiode) gt v(threshold)
        let later = firing[1, samples - 1]
        let earlier = firing[0, samples - 2]
        let rises = (later - earlier) gt 0.5
        let fires = mean(rises)*length(rises)
        echo "pulldown_fires = $&fires"
      end
    end
  end
end
.endc
.end
