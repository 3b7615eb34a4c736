* NONA self-test charge: 2 mV on the test capacitor against an external 2000 e-
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100

* detector and the tester's 2000 e- at 5 us
Xdetector in vdd detector
Xcalibration in calibration step=0.3204m t0=5u

* test step of 2 mV at 55 us through 50 Ohm
Vtest testdrive 0 PWL(0 0 55u 0 55.01u 2m)
Rtest testdrive test 50

* pins and load
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8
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
alias ladder_analysis tran 10n 62u 0 20n
.include $ROOT/benches/operating_point.control

* operating point reached, baseline still
let offset = abs(v(xdut.amp)[0] - v(vref)[0])
meas tran early AVG v(out) from=3u to=4u
meas tran late AVG v(out) from=4u to=5u
if offset > 70m or abs(late - early) > 0.5m
  echo "the channel is not at its operating point before the pulse"
  quit 1
end

* external charge
meas tran baseline_external AVG v(out) from=4u to=5u
meas tran top_external MAX v(out) from=5u to=12u
let external = top_external - baseline_external

* test capacitor
meas tran baseline_test AVG v(out) from=54u to=55u
meas tran top_test MAX v(out) from=55u to=62u
let selftest = top_test - baseline_test

if external > 1m and selftest > 0
  let charge_e = 2000*selftest/external
  echo "charge_e = $&charge_e"
else
  echo "no external pulse to compare with"
end
.endc
.end
