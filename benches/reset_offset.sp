* NONA reset offset: the csa output's distance from vref with the reset loops holding it
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice

* supplies and reference
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100

* detector with the leakage of its temperature
Xdetector in vdd detector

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
.save v(vref) v(xdut.amp) v(xdut.xchannel.vbleed) v(xdut.xchannel.ibias_csa)

.control
set num_threads=1
* operating point, the transient's own
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
set ladder_transient
alias ladder_analysis tran 50n 40u
.include $ROOT/benches/operating_point.control

* the aid gone, four reset decay constants
* A current the loops cannot carry moves the output by at least 1 mV in 40 us on Cf, or
* walks it to where the reset pair carries it, so a still output is a held one.
let early = -1e9
let late = -1e9
let reference = -1e9
meas tran early avg v(xdut.amp) from=20u to=25u
meas tran late avg v(xdut.amp) from=35u to=40u
meas tran reference avg v(vref) from=35u to=40u
if early = -1e9 or late = -1e9 or reference = -1e9
  echo "the output level was not measured"
  quit 1
end

* offset, printed only for a still output
let drift_mv = (late - early)*1000
let offset_mv = (late - reference)*1000
echo "drift_mv = $&drift_mv"
if abs(drift_mv) < 0.5
  echo "offset_mv = $&offset_mv"
else
  echo "the csa output still moves by $&drift_mv mV, so it is not held"
end
.endc
.end
