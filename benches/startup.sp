NONA channel start-up after a supply ramp
.include $ROOT/cells/nona.spice
.include $ROOT/benches/fixture.spice
.param supply_start={vdd} aid_gm=300n

* supply ramp, 10 us
* The ramp starts at supply_start, which is vdd for the operating point that the start-up
* is judged against and 0 V for the ramp itself.
vsup vdd 0 pwl(0 {supply_start} 10u {vdd})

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
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd 0 nona

.control
set num_threads=1
* operating point
set amp_node = xdut.amp
set bleed_node = xdut.xchannel.vbleed
set bias_node = xdut.xchannel.ibias_csa
.include $ROOT/benches/operating_point.control

* currents at the operating point, each as a signal proportional to it
save all @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids]
+ @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
op
let op_idd = -i(vsup)
let op_bleed = v(xdut.xchannel.xcsa.sbleed)
let op_load = v(xdut.xchannel.xcsa.sload)
let op_ref_csa = 2*@n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
let op_ref_shaper = 7*abs(@n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids]) - abs(@n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids])
let op_ref_follower = 2*@n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
let op_reset_v = v(xdut.xchannel.ireset)
let op_reset = 1
set op_plot = $curplot

* supply ramp from zero
* The input node rides up with the supply and only the sub-nA reset and leakage loops
* bring it back, which takes hundreds of us or more. An 80 ms run took over half an hour, so
* we run 400 us, and a channel that has not started by then gets no settle_us.
alterparam supply_start=0
reset
option gmin=$gmin_now
save all @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids]
+ @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
tran 50n 400u 0 1u

let idd = -i(vsup)
let bleed = v(xdut.xchannel.xcsa.sbleed)
let load = v(xdut.xchannel.xcsa.sload)
let ref_csa = 2*@n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
let ref_shaper = 7*abs(@n.xdut.xchannel.xbias.xshaper_ptat1.xm.nsg13_hv_pmos[ids]) - abs(@n.xdut.xchannel.xbias.xshaper_ctat_sink.xm.nsg13_hv_nmos[ids])
let ref_follower = 2*@n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
* reset tail from its diode's gate, exponential in weak inversion
let reset = exp((v(xdut.xchannel.ireset) - {$op_plot}.op_reset_v)/v(slope))
let amp = abs(v(xdut.amp) - v(vref))/30m

* each current within 2% of its operating-point value from some time on
let ok = 1
let worst = 0
foreach name idd bleed load ref_csa ref_shaper ref_follower reset
  let dev = abs($name/{$op_plot}.op_$name - 1)/0.02
  meas tran end_dev avg dev from=390u to=400u
  if end_dev < 1
    let last = -1
    meas tran last when dev=1 cross=last
    if last > 0
      let us = last*1e6
      echo "settle_{$name}_us = $&us"
      let worst = max(worst, last)
    else
      let ok = 0
    end
  else
    let percent = end_dev*2
    echo "$name is $&percent percent away from its operating point at the end of the run"
    let ok = 0
  end
end

* csa output within 30 mV of vref from some time on
let dev = amp
meas tran end_dev avg dev from=390u to=400u
if end_dev < 1
  let last = -1
  meas tran last when dev=1 cross=last
  if last > 0
    let us = last*1e6
    echo "settle_amp_us = $&us"
    let worst = max(worst, last)
  else
    let ok = 0
  end
else
  let millivolts = end_dev*30
  echo "the csa output is $&millivolts mV from vref at the end of the run"
  let ok = 0
end

if ok > 0
  let us = worst*1e6
  echo "settle_us = $&us"
end
.endc
.end
