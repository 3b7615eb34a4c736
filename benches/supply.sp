* NONA supply current at the middle codes
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100

* detector, pins and load
Xdetector in vdd detector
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
.save i(vsupply) v(vref) v(xdut.amp) v(xdut.xchannel.vbleed) v(xdut.xchannel.ibias_csa)

.control
set num_threads=1
* operating point, the transient's own
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
set ladder_transient
alias ladder_analysis tran 20n 20u
.include $ROOT/benches/operating_point.control

* idle current, steady over the last 10 us
let offset = abs(v(xdut.amp)[0] - v(vref)[0])
meas tran early AVG i(vsupply) from=10u to=15u
meas tran late AVG i(vsupply) from=15u to=20u
if offset < 70m and abs(late/early - 1) < 0.005 and late < 0
  let idd_ma = -late*1e3
  echo "idd_ma = $&idd_ma"
else
  echo "the supply current is not steady at the operating point"
  quit 1
end
.endc
.end
