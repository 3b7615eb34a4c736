NONA csa: reset decay, output level and step response

.param leak=200p tail=350n in0=2.7 in0fine=0 amp0=1.2 hold0=0.45

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias dc 5u
Ireset vdd ireset dc {tail}

* detector, AC return to vdd
Cdet in vdd 10p
Ileak vdd in dc {leak}

* calibration charge, 2000 e- at 20 us, then 8000 e- at 100 us
Vcharge charge 0 pwl(0 0 20u 0 20.01u 0.32m 100u 0.32m 100.01u 1.6m)
Rcharge charge chargeside 50
Ccharge chargeside in 1p
Vtest test 0 0

* the channel after its power-up: phases low, ipowerup cleared, nothing on ireplica and islow
Xcsa_bias ibias vbleed vload vcascode vbuffer 0 0 vdd 0 csa_bias
Xcsa in test amp amp amp buf vref vbleed vload vcascode vbuffer ireset ireplica 0 islow hold
+ 0 0 0 vdd 0 csa

* shaper input stand-in
Cshaper buf shaper 31p
Rshaper shaper shaperref 36k
Vshaper shaperref 0 1.2

* The pA reset loops defeat a direct operating point, so a dc sweep walks the
* tail down from 350 nA and the transient starts from its last point.
.ic v(in)={in0+in0fine} v(amp)={amp0} v(xcsa.vcomp)={hold0}

.control
set num_threads=1
let leakages = vector(3)
let leakages[0] = 31p
let leakages[1] = 200p
let leakages[2] = 1n
let index = 0
while index < 3
  let leakvalue = leakages[index]
  alterparam leak = $&leakvalue
  alterparam tail = 350n
  reset
  dc ireset 350n 3.5n -3.5n
  let last = length(v(in)) - 1
  let inlast = v(in)[last]
  let amplast = v(amp)[last]
  let holdlast = v(xcsa.vcomp)[last]
  alterparam in0 = $&inlast
  * The substitution keeps six digits, and 5 uV lost at the input comes back as a
  * 1.3 mV step at the output (14 pF on Cf) that decays through the whole run, so
  * the residue goes in a second parameter.
  let incoarse = $&inlast
  let infine = inlast - incoarse
  alterparam in0fine = $&infine
  alterparam amp0 = $&amplast
  alterparam hold0 = $&holdlast
  alterparam tail = 3.5n
  reset
  save v(amp) v(in) v(buf) i(vdd) v(xcsa.vcomp)
  tran 2n 160u
  * A failed meas keeps its last value, so each starts from a mark that no run gives.
  foreach name base low tlow t50 t20 base8k low8k idd indc bufdc hold drift start va vb
    let $name = -1e9
  end
  * baseline and 2000 e- step
  meas tran base avg v(amp) from=15u to=20u
  meas tran low min v(amp) from=20u to=30u
  meas tran tlow min_at v(amp) from=20u to=30u
  let step = base - low
  let level50 = base - 0.5*step
  let level20 = base - 0.2*step
  meas tran t50 when v(amp)=$&level50 rise=1 from=$&tlow to=90u
  meas tran t20 when v(amp)=$&level20 rise=1 from=$&tlow to=90u
  let decay = (t20 - t50)/ln(2.5)*1e6
  * 8000 e- step
  meas tran base8k avg v(amp) from=95u to=100u
  meas tran low8k min v(amp) from=100u to=110u
  let step8k = base8k - low8k
  * levels
  meas tran idd avg i(vdd) from=15u to=20u
  meas tran indc avg v(in) from=15u to=20u
  meas tran bufdc avg v(buf) from=15u to=20u
  meas tran hold avg v(xcsa.vcomp) from=15u to=20u
  meas tran drift find v(amp) at=19u
  meas tran start find v(amp) at=1u
  * ringing beyond a straight line through 0.5 and 1 us
  meas tran va find v(amp) at=20.5u
  meas tran vb find v(amp) at=21u
  let measured = 1
  foreach name base low tlow t50 t20 base8k low8k idd indc bufdc hold drift start va vb
    if $name = -1e9
      echo "$name was not measured"
      let measured = 0
    end
  end
  if measured = 0
    quit 1
  end
  let line = va + (vb - va)/0.5u*(tlow - 20.5u)
  let overshoot = 100*(line - low)/(base - line)
  let offset = (base - 1.2)*1000
  let driftmv = (drift - start)*1000
  if index = 0
    if step > 0
      if decay > 0
        echo "decay_us_31pa = $&decay"
      end
    end
    echo "amp_offset_mv_31pa = $&offset"
  end
  if index = 1
    if step > 0
      if decay > 0
        echo "decay_us_200pa = $&decay"
      end
      let stepmv = step*1000
      echo "step_mv_2000e = $&stepmv"
      echo "overshoot_pct = $&overshoot"
      let linearity = 100*(step8k/(4*step) - 1)
      echo "linearity_8000e_pct = $&linearity"
    end
    echo "amp_offset_mv_200pa = $&offset"
    echo "amp_drift_mv_200pa = $&driftmv"
    echo "amp_dc_v = $&base"
    echo "in_dc_v = $&indc"
    echo "buf_dc_v = $&bufdc"
    let iddua = -idd*1e6
    echo "idd_ua = $&iddua"
  end
  if index = 2
    if step > 0
      if decay > 0
        echo "decay_us_1na = $&decay"
      end
    end
    echo "amp_offset_mv_1na = $&offset"
    * The compensation's gate, well below the hold's rails with the largest leakage
    echo "hold_v_1na = $&hold"
  end
  let index = index + 1
end
.endc
.end
