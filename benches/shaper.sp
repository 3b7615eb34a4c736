NONA shaper and follower, step response over the trim codes

.param pt_code=8 gain_code=8 step_size=6.4m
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

* csa buffer stand-in, -6.4 mV step for 2000 e-
Vbuf drive 0 dc 2.2 ac 1 pwl(0 2.2 0.5u 2.2 0.51u {2.2-step_size})
Rbuf drive buf 1k noisy=0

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

* blocks as wired in the channel
Xshaper buf shaped shaped vref ibias_shaper pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd_shaper 0 shaper
Xfollower shaped out ibias_follower vdd_follower 0 follower
Xwire_buf buf 0 cparasitic c=40f
Xwire_shaped shaped 0 cparasitic c=20f
Xwire_bias_shaper ibias_shaper 0 cparasitic c=30f
Xwire_bias_follower ibias_follower 0 cparasitic c=30f

* ADC sampling capacitor
Cload out 0 10p

* replicas of one input unit and of the feedback network, for their time
* constants alone; the shaper's own input current is partly lost to the
* substrate capacitance of its resistor string before it reaches the
* inverting input, so it cannot be read from the buf side
Vreplica_buf replica_buf 0 dc 2.2 ac 1
Vreplica_sum replica_sum 0 dc {vref}
Vreplica_out replica_out 0 dc {vref} ac 1
Vreplica_fbsum replica_fbsum 0 dc {vref}
Vreplica_short0 replica_short0 0 {vdd-pt_bit0}
Vreplica_short1 replica_short1 0 {vdd-pt_bit1}
Vreplica_short2 replica_short2 0 {vdd-pt_bit2}
Vreplica_short3 replica_short3 0 {vdd-pt_bit3}
Xreplica_unit replica_buf replica_sum vdd_shaper 0 replica_short0 replica_short1 replica_short2
+ replica_short3 0 input_unit
Xreplica_feedback replica_out replica_fbsum replica_short0 replica_short1 replica_short2
+ replica_short3 vdd_shaper 0 feedback_network

* on-resistance of one unit's trim switch, the 4u device in input_unit,
* with both ends at vref and the gate at vdd
Xswitch_probe switch_probe vdd_shaper switch_return 0 trim_switch width=4u
Vswitch_return switch_return 0 {vref}
Iswitch_probe 0 switch_probe 1u

.control
set num_threads=1
save v(out) v(shaped) v(switch_probe) v(vref) i(vsupply_shaper) i(vsupply_follower) i(vreplica_sum) i(vreplica_fbsum)

* case table: pt code, gain code, step; the last is 8000 e-
compose case_pt values 8 0 15 8 8 8 8
compose case_gain values 8 8 8 0 7 15 8
compose case_step values 6.4e-3 6.4e-3 6.4e-3 6.4e-3 6.4e-3 6.4e-3 25.6e-3
let case_count = length(case_pt)
let case_peak = vector(case_count) * 0
let case_time = vector(case_count) * 0
let case_tau_in = vector(case_count) * 0
let case_tau_fb = vector(case_count) * 0
let shaper_current = 0
let follower_current = 0
let switch_resistance = -1
let noise_total = -1
let spectrum_low = -1
* one radian per tau, for the phase readings
let omega = 1 / 1.1e-6

let index = 0
while index < case_count
  let pt_now = case_pt[index]
  let gain_now = case_gain[index]
  let step_now = case_step[index]
  alterparam pt_code = $&pt_now
  alterparam gain_code = $&gain_now
  alterparam step_size = $&step_now
  reset

  * step response
  tran 5n 5.5u
  let slope = deriv(v(out))
  let baseline = -1
  let top = -1
  let peak_at = -1
  meas tran baseline avg v(out) from=0.3u to=0.5u
  meas tran top max v(out) from=0.5u to=5.5u
  meas tran peak_at when slope=0 fall=1 from=0.7u
  if baseline > 0 and top > baseline and peak_at > 0.5u
    let case_peak[index] = top - baseline
    let case_time[index] = peak_at - 0.505u
  end
  if index = 0
    let probe_level = 0
    meas tran probe_level avg v(switch_probe) from=0.3u to=0.5u
    let switch_resistance = (probe_level - v(vref)[0]) / 1u
    let idd_shaper = 0
    let idd_follower = 0
    meas tran idd_shaper avg i(vsupply_shaper) from=0.3u to=0.5u
    meas tran idd_follower avg i(vsupply_follower) from=0.3u to=0.5u
    let shaper_current = -idd_shaper
    let follower_current = -idd_follower
  end

  * time constants from one AC point at 1/tau
  * A C-R branch passes a current of phase 90 - atan(w tau) to the virtual
  * ground, and an R parallel C has an admittance of phase atan(w tau).
  ac lin 1 144.686k 144.686k
  let angle_in = pi/2 - ph(i(vreplica_sum))
  let angle_fb = ph(i(vreplica_fbsum))
  if angle_in > 0 and angle_fb > 0
    let case_tau_in[index] = tan(angle_in) / omega
    let case_tau_fb[index] = tan(angle_fb) / omega
  end
  destroy all
  let index = index + 1
end

* output noise at the centre codes
* A fully-on switch can read negative or nan noise in some kits, so the
* spectrum's lowest point is printed as well.
alterparam pt_code = 8
alterparam gain_code = 8
alterparam step_size = 6.4m
reset
noise v(out) vbuf dec 10 1k 100meg
setplot noise1
let spectrum_low = vecmin(onoise_spectrum)
let noise_total = -1
setplot noise2
let noise_total = onoise_total
destroy all

* results, a failed case prints nothing
if case_peak[0] > 0
  let value = case_peak[0] * 1000
  echo "peak_mv = $&value"
  let value = case_time[0] * 1e6
  echo "peaking_us = $&value"
end
if case_tau_in[0] > 0
  let value = case_tau_in[0] * 1e6
  echo "tau_in_us = $&value"
  let value = case_tau_fb[0] * 1e6
  echo "tau_fb_us = $&value"
end
if case_peak[1] > 0
  let value = case_peak[1] * 1000
  echo "peak_mv_pt0 = $&value"
  let value = case_time[1] * 1e6
  echo "peaking_us_pt0 = $&value"
end
if case_tau_in[1] > 0
  let value = case_tau_in[1] * 1e6
  echo "tau_in_us_pt0 = $&value"
  let value = case_tau_fb[1] * 1e6
  echo "tau_fb_us_pt0 = $&value"
end
if case_peak[2] > 0
  let value = case_peak[2] * 1000
  echo "peak_mv_pt15 = $&value"
  let value = case_time[2] * 1e6
  echo "peaking_us_pt15 = $&value"
end
if case_tau_in[2] > 0
  let value = case_tau_in[2] * 1e6
  echo "tau_in_us_pt15 = $&value"
  let value = case_tau_fb[2] * 1e6
  echo "tau_fb_us_pt15 = $&value"
end
if case_peak[3] > 0
  let value = case_peak[3] * 1000
  echo "peak_mv_gain0 = $&value"
end
if case_peak[4] > 0
  let value = case_peak[4] * 1000
  echo "peak_mv_gain7 = $&value"
end
if case_peak[5] > 0
  let value = case_peak[5] * 1000
  echo "peak_mv_gain15 = $&value"
end
if case_peak[0] > 0 and case_peak[4] > 0
  let value = case_peak[4] / case_peak[0]
  echo "gain_ratio_7_8 = $&value"
end
if case_peak[0] > 0 and case_peak[3] > 0 and case_peak[5] > 0
  let value = case_peak[3] / case_peak[0]
  echo "gain_ratio_0_8 = $&value"
  let value = case_peak[5] / case_peak[0]
  echo "gain_ratio_15_8 = $&value"
  * mean step over the whole code range, against the step from 7 to 8
  let value = 100 * (case_peak[5] - case_peak[3]) / 15 / case_peak[0]
  echo "gain_step_mean_pct = $&value"
  let value = 100 * (case_peak[0] - case_peak[4]) / case_peak[0]
  echo "gain_step_7_8_pct = $&value"
end
if case_peak[0] > 0 and case_peak[6] > 0
  let value = case_peak[6] * 1000
  echo "peak_mv_8000 = $&value"
  let value = 100 * (case_peak[6] / 4 - case_peak[0]) / case_peak[0]
  echo "linearity_8000_pct = $&value"
end
if switch_resistance > 0
  let value = switch_resistance / 1k
  echo "switch_on_kohm = $&value"
end
if noise_total > 0 and case_peak[0] > 0
  let value = noise_total * 1e6
  echo "out_noise_uv = $&value"
  * referred to charge, 2000 e- per case_peak[0]
  let value = 2000 * noise_total / case_peak[0]
  echo "noise_e = $&value"
  let value = spectrum_low * 1e9
  echo "noise_spectrum_low_nv = $&value"
end
if follower_current > 0
  let value = follower_current * 1e6
  echo "follower_current_ua = $&value"
  let value = shaper_current * 1e6
  echo "shaper_current_ua = $&value"
end
.endc

.end
