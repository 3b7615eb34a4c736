NONA channel start-up after a supply ramp

* supply ramp, 10 us
vsup vdd 0 pwl(0 0 10u {vdd})

* detector, 10 pF and leakage
cdet in vdd 10p
bleak 0 in i = 200p * pow(5, (temper - 27) / 58)

* bench pins
vvref vref_source 0 {vref}
rvref vref_source vref 100
rtest test 0 50
cout out 0 10p

* codes pt = 8, gain = 8
rpt0 pt0 0 1k
rpt1 pt1 0 1k
rpt2 pt2 0 1k
rpt3 pt3 vdd 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k
rgain2 gain2 0 1k
rgain3 gain3 vdd 1k

.include $ROOT/cells/nona.spice
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss nona
vground vss 0 0

.control
set num_threads=1
save i(vsup) v(vref) v(xdut.amp) v(xdut.xchannel.xcsa.sbleed) v(xdut.xchannel.xcsa.sload)
+ @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xbias.xout_shaper.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_shaper.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]

* The input node rides up with the supply and only the sub-nA reset and leakage loops
* bring it back, which takes tens of ms. An 80 ms run took over half an hour, so we run
* 400 us, and a channel that has not started by then gets no settle_us.
tran 50n 400u 0 1u

* signals, each proportional to a current
let idd = -i(vsup)
let bleed = v(xdut.xchannel.xcsa.sbleed)
let load = v(xdut.xchannel.xcsa.sload)
let ref_csa = 2*@n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids]
let ref_shaper = 2*@n.xdut.xchannel.xbias.xout_shaper.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_shaper.xc1.xm.nsg13_hv_pmos[ids]
let ref_follower = 2*@n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3*@n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids]
let reset = @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]

* settling of each current to 2% of a final value that is still
let ok = 1
let worst = 0
foreach name idd bleed load ref_csa ref_shaper ref_follower reset
  meas tran final avg $name from=380u to=400u
  meas tran earlier avg $name from=350u to=370u
  if abs(final) > 0 and abs(earlier/final - 1) < 0.005
    let dev = abs($name/final - 1)
    let last = -1
    meas tran last when dev=0.02 cross=last
    if last > 0
      let us = last*1e6
      echo "settle_{$name}_us = $&us"
      let worst = max(worst, last)
    else
      let ok = 0
    end
  else
    echo "$name has no final value"
    let ok = 0
  end
end

* csa output within 30 mV of vref
let amp_offset = abs(v(xdut.amp) - v(vref))/30m
let last = -1
meas tran last when amp_offset=1 cross=last
if last > 0
  let us = last*1e6
  echo "settle_amp_us = $&us"
  let worst = max(worst, last)
else
  echo "the csa output is not near vref by the end of the run"
  let ok = 0
end

if ok > 0
  let us = worst*1e6
  echo "settle_us = $&us"
end
.endc
.end
