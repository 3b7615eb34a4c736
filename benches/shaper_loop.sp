NONA shaper loop, phase margin with a Middlebrook probe between out and fbout

.param pt_code=8 gain_code=8
.param pt_bit0={vdd*(pt_code-2*floor(pt_code/2))}
.param pt_bit1={vdd*(floor(pt_code/2)-2*floor(pt_code/4))}
.param pt_bit2={vdd*(floor(pt_code/4)-2*floor(pt_code/8))}
.param pt_bit3={vdd*floor(pt_code/8)}
.param gain_bit0={vdd*(gain_code-2*floor(gain_code/2))}
.param gain_bit1={vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
.param gain_bit2={vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
.param gain_bit3={vdd*floor(gain_code/8)}

* supplies, kept apart to read each block's current
Vsupply_shaper vdd_shaper 0 {vdd}
Vsupply_follower vdd_follower 0 {vdd}
Vsupply_bias vdd_bias 0 {vdd}
Vref vref 0 {vref}
Ibias_shaper vdd_bias ibias_shaper 5u
Ibias_follower vdd_bias ibias_follower 5u

* csa buffer stand-in
Vbuf drive 0 dc 2.2
Rbuf drive buf 1k

* codes
Vpt0 pt0_drive 0 {pt_bit0}
Vpt1 pt1_drive 0 {pt_bit1}
Vpt2 pt2_drive 0 {pt_bit2}
Vpt3 pt3_drive 0 {pt_bit3}
Vgain0 gain0_drive 0 {gain_bit0}
Vgain1 gain1_drive 0 {gain_bit1}
Vgain2 gain2_drive 0 {gain_bit2}
Vgain3 gain3_drive 0 {gain_bit3}
Rpt0 pt0_drive pt0 100
Rpt1 pt1_drive pt1 100
Rpt2 pt2_drive pt2 100
Rpt3 pt3_drive pt3 100
Rgain0 gain0_drive gain0 100
Rgain1 gain1_drive gain1 100
Rgain2 gain2_drive gain2 100
Rgain3 gain3_drive gain3 100

* blocks, with the loop opened between out and fbout
Xshaper buf shaped fbout vref ibias_shaper pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd_shaper 0 shaper
Xfollower shaped out ibias_follower vdd_follower 0 follower
Xwire_buf buf 0 cparasitic c=40f
Xwire_shaped shaped 0 cparasitic c=20f
Xwire_bias_shaper ibias_shaper 0 cparasitic c=30f
Xwire_bias_follower ibias_follower 0 cparasitic c=30f
Cload out 0 10p

* probe, voltage injection toward fbout and current injection into fbout
Vprobe fbout shaped dc 0 ac 0
Iprobe 0 fbout dc 0 ac 0

.control
set num_threads=1
save v(shaped) v(fbout) i(vprobe)

* case table: pt code, gain code
compose case_pt values 8 0 15 0 15
compose case_gain values 8 0 15 15 0
let case_count = length(case_pt)
let case_margin = vector(case_count) * 0
let case_crossing = vector(case_count) * 0

let index = 0
while index < case_count
  let pt_now = case_pt[index]
  let gain_now = case_gain[index]
  alterparam pt_code = $&pt_now
  alterparam gain_code = $&gain_now
  reset

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(shaped) / v(fbout)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let current_ratio = i(vprobe) / (1 - i(vprobe))
  * Middlebrook's combination of the two injections
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (current_ratio * voltage_ratio - 1) / (current_ratio + voltage_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1
  if crossing > 0
    let phase_at = 0
    meas ac phase_at find loop_phase at=$&crossing
    let case_margin[index] = 180 + phase_at
    let case_crossing[index] = crossing
  end
  destroy all
  let index = index + 1
end

if case_crossing[0] > 0
  let value = case_margin[0]
  echo "shaper_pm_deg = $&value"
  let value = case_crossing[0] / 1e6
  echo "shaper_crossing_mhz = $&value"
end
let value = 1000
let found = 0
let index = 0
while index < case_count
  if case_crossing[index] > 0
    let found = found + 1
    if case_margin[index] < value
      let value = case_margin[index]
    end
  end
  let index = index + 1
end
if found = case_count
  echo "shaper_pm_min_deg = $&value"
end
.endc

.end
