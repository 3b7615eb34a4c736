NONA bias block alone, references and reset tail after a supply ramp

* supply ramp, one source per copy
vsup0 vdd0 0 pwl(0 0 10u {vdd})
vsup8 vdd8 0 pwl(0 0 10u {vdd})
vsup15 vdd15 0 pwl(0 0 10u {vdd})

* hold is low, as the csa leaves it near its operating point, so each copy's power-up interval
* ends on its timers. The power-up outputs drive nothing.

* pt = 0
rpt0_0 pt0_0 0 1k
rpt1_0 pt1_0 0 1k
rpt2_0 pt2_0 0 1k
rpt3_0 pt3_0 0 1k
xdut0 csa0 shaper0 follower0 reset0 replica0 powerup_current0 slow0 0
+ early0 boost0 powerup0 pt0_0 pt1_0 pt2_0 pt3_0 vdd0 0 bias

* pt = 8
rpt0_8 pt0_8 0 1k
rpt1_8 pt1_8 0 1k
rpt2_8 pt2_8 0 1k
rpt3_8 pt3_8 vdd8 1k
xdut8 csa8 shaper8 follower8 reset8 replica8 powerup_current8 slow8 0
+ early8 boost8 powerup8 pt0_8 pt1_8 pt2_8 pt3_8 vdd8 0 bias

* pt = 15
rpt0_15 pt0_15 vdd15 1k
rpt1_15 pt1_15 vdd15 1k
rpt2_15 pt2_15 vdd15 1k
rpt3_15 pt3_15 vdd15 1k
xdut15 csa15 shaper15 follower15 reset15 replica15 powerup_current15 slow15 0
+ early15 boost15 powerup15 pt0_15 pt1_15 pt2_15 pt3_15 vdd15 0 bias

* loads, block diodes with current sense
.subckt load ref in
vsense ref diode 0
xdiode diode diode 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire ref 0 cparasitic c=30f
.ends load
.subckt tailload ref in
vsense ref diode 0
xdiode diode diode 0 0 sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwire ref 0 cparasitic c=30f
.ends tailload

xl_csa0 csa0 0 load
xl_shaper0 shaper0 0 load
xl_follower0 follower0 0 load
xl_reset0 reset0 0 tailload
xl_csa8 csa8 0 load
xl_shaper8 shaper8 0 load
xl_follower8 follower8 0 load
xl_reset8 reset8 0 tailload
xl_csa15 csa15 0 load
xl_shaper15 shaper15 0 load
xl_follower15 follower15 0 load
xl_reset15 reset15 0 tailload

.control
set num_threads=1
save i(vsup0) i(vsup8) i(vsup15) i(v.xl_csa8.vsense) i(v.xl_shaper8.vsense) i(v.xl_follower8.vsense) i(v.xl_reset0.vsense) i(v.xl_reset8.vsense) i(v.xl_reset15.vsense) i(v.xl_csa0.vsense) i(v.xl_csa15.vsense)

* corner temperature first, then the sweep
let temps = vector(4)
let temps[0] = 1000
let temps[1] = -40
let temps[2] = 27
let temps[3] = 85
let k = 0
while k < 4
  if k > 0
    let tnow = temps[k]
    option temp = $&tnow
  end
  tran 20n 200u 0 100n

  meas tran icsa8 avg i(v.xl_csa8.vsense) from=190u to=200u
  meas tran ishaper8 avg i(v.xl_shaper8.vsense) from=190u to=200u
  meas tran ifollower8 avg i(v.xl_follower8.vsense) from=190u to=200u
  meas tran icsa0 avg i(v.xl_csa0.vsense) from=190u to=200u
  meas tran icsa15 avg i(v.xl_csa15.vsense) from=190u to=200u
  meas tran ireset0 avg i(v.xl_reset0.vsense) from=190u to=200u
  meas tran ireset8 avg i(v.xl_reset8.vsense) from=190u to=200u
  meas tran ireset15 avg i(v.xl_reset15.vsense) from=190u to=200u
  meas tran isup avg i(vsup8) from=190u to=200u

  * settling, last time outside 2 percent
  let dev_csa = abs(i(v.xl_csa8.vsense) / icsa8 - 1)
  let dev_reset = abs(i(v.xl_reset8.vsense) / ireset8 - 1)
  let dev_sup = abs(i(vsup8) / isup - 1)
  meas tran tcsa when dev_csa = 0.02 cross=last
  meas tran treset when dev_reset = 0.02 cross=last
  meas tran tsup when dev_sup = 0.02 cross=last

  if k = 0
    set suffix = ""
  else
    if temps[k] < 0
      set suffix = "_m40"
    else
      let tint = temps[k]
      set suffix = _$&tint
    end
  end
  if icsa8 > 0
    let v = icsa8 * 1e6
    echo "ibias_csa_ua$suffix = $&v"
  end
  if ishaper8 > 0
    let v = ishaper8 * 1e6
    echo "ibias_shaper_ua$suffix = $&v"
  end
  if ifollower8 > 0
    let v = ifollower8 * 1e6
    echo "ibias_follower_ua$suffix = $&v"
  end
  if icsa0 > 0
    let v = icsa0 * 1e6
    echo "ibias_csa_pt0_ua$suffix = $&v"
  end
  if icsa15 > 0
    let v = icsa15 * 1e6
    echo "ibias_csa_pt15_ua$suffix = $&v"
  end
  if ireset0 > 0
    let v = ireset0 * 1e9
    echo "ireset_pt0_na$suffix = $&v"
  end
  if ireset8 > 0
    let v = ireset8 * 1e9
    echo "ireset_pt8_na$suffix = $&v"
    let v = ireset0 / ireset8
    echo "ireset_ratio_pt0$suffix = $&v"
  end
  if ireset15 > 0
    let v = ireset15 * 1e9
    echo "ireset_pt15_na$suffix = $&v"
    let v = ireset15 / ireset8
    echo "ireset_ratio_pt15$suffix = $&v"
  end
  if isup < 0
    let v = -isup * 1e6
    echo "idd_ua$suffix = $&v"
  end
  if tcsa > 0
    let v = tcsa * 1e6
    echo "settle_ref_us$suffix = $&v"
  end
  if treset > 0
    let v = treset * 1e6
    echo "settle_reset_us$suffix = $&v"
  end
  if tsup > 0
    let v = tsup * 1e6
    echo "settle_idd_us$suffix = $&v"
  end
  destroy all
  let k = k + 1
end
.endc
.end
