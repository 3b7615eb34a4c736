NONA follower, linearity over the pulse range and headroom under the pulse top

* supplies
Vsupply_follower vdd_follower 0 {vdd}
Vsupply_bias vdd_bias 0 {vdd}
Ibias_follower vdd_bias ibias_follower 5u

* shaper output stand-in, a slow ramp from vref to vdd - 0.7 V
* The pulse range is the first 0.15 V; the rest finds where the current
* source leaves saturation. The ramp puts at most 0.6 uA into the 10 pF.
Vin drive 0 pwl(0 {vref} 2u {vref} 26u {vdd-0.7})
Rin drive in 1k

Xfollower in out ibias_follower vdd_follower 0 follower
Xwire_in in 0 cparasitic c=20f
Xwire_bias ibias_follower 0 cparasitic c=30f
Cload out 0 10p

.control
set num_threads=1
save v(in) v(out) i(vsupply_follower)
tran 10n 26u

* small-signal gain over the first 10 mV of the ramp
let in_early = -1
let in_late = -1
let out_early = -1
let out_late = -1
meas tran in_early find v(in) at=2.2u
meas tran in_late find v(in) at=2.6u
meas tran out_early find v(out) at=2.2u
meas tran out_late find v(out) at=2.6u
let gain_base = -1
if in_late > in_early
  let gain_base = (out_late - out_early) / (in_late - in_early)
end

* the pulse range, from where the ramp's charging current has settled
let in_base = -1
let in_top = -1
let out_base = -1
let out_top = -1
meas tran in_base find v(in) at=2.2u
meas tran out_base find v(out) at=2.2u
let in_start = -1
meas tran in_start find v(in) at=2u
let level_top = in_start + 0.15
let time_top = -1
meas tran time_top when v(in)=level_top rise=1
meas tran in_top find v(in) at=$&time_top
meas tran out_top find v(out) at=$&time_top

* deviation from the straight line through the two ends, over 0 to 0.15 V
let line = out_base + (v(in) - in_base) * (out_top - out_base) / (in_top - in_base)
let deviation = v(out) - line
let deviation_high = 0
let deviation_low = 0
meas tran deviation_high max deviation from=2.2u to=$&time_top
meas tran deviation_low min deviation from=2.2u to=$&time_top

* current source leaves saturation where its current has fallen by 2%
let source_current = -i(vsupply_follower)
let current_base = -1
meas tran current_base find source_current at=2u
let current_limit = 0.98 * current_base
let out_limit = -1
let in_limit = -1
meas tran in_limit when source_current=current_limit fall=1 from=2u
if in_limit > 0
  meas tran out_limit find v(out) when source_current=current_limit fall=1 from=2u
end

if gain_base > 0 and gain_base < 1.1
  echo "follower_gain = $&gain_base"
end
if out_top > out_base and in_top > in_base
  let value = (out_top - out_base) / (in_top - in_base)
  echo "follower_gain_pulse = $&value"
  let value = 100 * max(abs(deviation_high), abs(deviation_low)) / (out_top - out_base)
  echo "follower_deviation_pct = $&value"
  let value = out_base - in_base
  echo "follower_shift_v = $&value"
  echo "follower_pulse_top_v = $&out_top"
end
if current_base > 0
  let value = current_base * 1e6
  echo "follower_supply_ua = $&value"
end
if out_limit > 0 and out_top > 0
  echo "follower_out_limit_v = $&out_limit"
  let value = out_limit - out_top
  echo "follower_headroom_margin_v = $&value"
end
.endc

.end
