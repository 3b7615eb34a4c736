* NONA loop gains: preamplifier, continuous reset and shaper, each opened by a probe
.param boosted=0 power_up_g=1m aid_gm=300n

* A probe sits in a loop between its driving node and its driven node. A run with the series
* source's AC at 1 V and a run with the shunt current's at 1 A give Middlebrook's double
* injection. With both at zero the probe is a plain wire, so one channel serves all three loops.
.subckt probe driver driven
Vprobe driver driven dc 0 ac 0
Iprobe 0 driven dc 0 ac 0
.ends probe

* supplies, reference, codes
Vsupply vdd 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 100
Xcodes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 codes pt=8 gain=8

* detector, load and aids
Xdetector in vdd detector cdet={cdet}
Cload out 0 10p
Xaid in amp vref operating_point_aid gm={aid_gm}
Xpower_up_aid xchannel.hold xchannel.early xchannel.boost xchannel.powerup xchannel.ireplica
+ xchannel.ipowerup xchannel.xcsa.near xchannel.xcsa.high_low
+ xchannel.xcsa.running vdd power_up_aid g={power_up_g}

* preamplifier loop between the csa output and Cf, reset loop between the csa output and the
* reset pair's gate, shaper loop between its output and Rf, Cf2
Xpreamp amp feedback probe
Xreset amp sense probe
Xshaper shaped shaper_feedback probe
Xchannel in 0 out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0
+ amp feedback sense shaped shaper_feedback channel

* boost phase of the power-up interval: early low, boost and powerup high
* These nets are outputs of small inverters in the bias block, and with boosted=1 these 1 Ohm
* sources override them. With boosted=0 they carry nothing.
Bforce_early xchannel.early 0 I={boosted}*v(xchannel.early)
Bforce_boost xchannel.boost 0 I={boosted}*(v(xchannel.boost) - v(vdd))
Bforce_powerup xchannel.powerup 0 I={boosted}*(v(xchannel.powerup) - v(vdd))
