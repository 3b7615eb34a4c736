* NONA pulse: 2000 e- BGO pulse at the middle codes
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100

* detector and signal
Xdetector in vdd detector
Xsignal in vdd scintillator charge=3.2044e-16 t0=5u

* pins and load
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8
Rtest test 0 50
Cload out 0 10p

Xaid in xdut.amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xdut.xchannel.hold xdut.xchannel.early xdut.xchannel.boost xdut.xchannel.powerup
+ xdut.xchannel.ireplica xdut.xchannel.ipowerup xdut.xchannel.xcsa.near
+ xdut.xchannel.xcsa.high_low xdut.xchannel.xcsa.running vdd power_up_aid
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona

.param aid_gm=300n

* saved vectors, kept across the ladder's resets
.save v(out) v(vref) v(xdut.amp) v(xdut.xchannel.vbleed) v(xdut.xchannel.ibias_csa)

.control
set num_threads=1
* operating point, the transient's own
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
* steps of 20 ns at most, as the command benches' pulse runs take (testbench/spice.py)
set ladder_transient
alias ladder_analysis tran 10n 12u 0 20n
.include $ROOT/benches/operating_point.control

* operating point reached, baseline still
let offset = abs(v(xdut.amp)[0] - v(vref)[0])
meas tran early AVG v(out) from=3u to=4u
meas tran late AVG v(out) from=4u to=5u
if offset > 70m or abs(late - early) > 0.5m
  echo "the channel is not at its operating point before the pulse"
  quit 1
end

* baseline, peak and its time
meas tran baseline AVG v(out) from=4u to=5u
meas tran top MAX v(out) from=5u to=12u
meas tran peak_time MAX_AT v(out) from=5u to=12u
let peak_mv = (top - baseline)*1000
let peaking_us = (peak_time - 5u)*1e6

* a peak at the window's edge is no peak
if peaking_us > 0.3 and peaking_us < 5
  echo "peak_mv = $&peak_mv"
  echo "peaking_us = $&peaking_us"
else
  echo "no peak inside the window"
end
.endc
.end
