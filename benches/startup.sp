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
save i(vsup) v(xdut.xchannel.ibias_csa) v(xdut.xchannel.ireset) v(xdut.xchannel.xcsa.vbleed) v(xdut.xchannel.xcsa.vload) v(xdut.xchannel.xcsa.sbleed) v(xdut.xchannel.xcsa.sload) @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_shaper.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_shaper.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xbias.xtail_out4.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]
tran 20n 150u 0 200n

* signals, each proportional to a current
let idd = -i(vsup)
let bleed = v(xdut.xchannel.xcsa.sbleed)
let load = v(xdut.xchannel.xcsa.sload)
let ref_csa = 2 * @n.xdut.xchannel.xbias.xout_csa.xp1.xm.nsg13_hv_pmos[ids] + 3 * @n.xdut.xchannel.xbias.xout_csa.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]
let ref_shaper = 2 * @n.xdut.xchannel.xbias.xout_shaper.xp1.xm.nsg13_hv_pmos[ids] + 3 * @n.xdut.xchannel.xbias.xout_shaper.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]
let ref_follower = 2 * @n.xdut.xchannel.xbias.xout_follower.xp1.xm.nsg13_hv_pmos[ids] + 3 * @n.xdut.xchannel.xbias.xout_follower.xc1.xm.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]
let reset = @n.xdut.xchannel.xcsa.xmrdiode.nsg13_hv_nmos[ids]

* final values, and whether they are final
* A signal still moving by more than 0.5% over the last 20 us has no final value.
let ok = 1
let worst = 0
let worst_ref = 0
foreach name idd bleed load ref_csa ref_shaper ref_follower reset
  meas tran final avg $name from=140u to=150u
  meas tran earlier avg $name from=125u to=135u
  if abs(final) > 0
    if abs(earlier / final - 1) > 0.005
      let ok = 0
    end
    let dev = abs($name / final - 1)
    meas tran last when dev = 0.02 cross=last
    if last > 0
      let us = last * 1e6
      echo "settle_{$name}_us = $&us"
      if last > worst
        let worst = last
      end
    else
      let ok = 0
    end
  else
    let ok = 0
  end
end

if ok > 0
  let us = worst * 1e6
  echo "settle_us = $&us"
end
.endc
.end
