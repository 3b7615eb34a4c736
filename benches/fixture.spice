* Bench fixture of the NONA testbenches

* detector: capacitance, leakage and its shot noise
* The leakage is a bench source, which ngspice keeps silent, so a 0 V sense source with
* rshot = 2kT/(q*Ileak) across it makes the shot noise 2q*Ileak and Fshot copies it into in.
* The default rshot makes the branch silent.
.subckt detector in return cdet=10p rshot=1e18
Cdet in return {cdet}
Bleak return in I=200p*pow(5, (temper-27)/58)
Vshot shot 0 0
Rshot shot 0 {rshot}
Fshot return in Vshot 1
.ends detector

* static code pins through 1 kOhm
.subckt codes pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 pt=8 gain=8
Vpt0 p0 0 {vdd*(pt - 2*floor(pt/2))}
Vpt1 p1 0 {vdd*(floor(pt/2) - 2*floor(pt/4))}
Vpt2 p2 0 {vdd*(floor(pt/4) - 2*floor(pt/8))}
Vpt3 p3 0 {vdd*(floor(pt/8) - 2*floor(pt/16))}
Rpt0 p0 pt0 1k
Rpt1 p1 pt1 1k
Rpt2 p2 pt2 1k
Rpt3 p3 pt3 1k
Vgain0 g0 0 {vdd*(gain - 2*floor(gain/2))}
Vgain1 g1 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
Vgain2 g2 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
Vgain3 g3 0 {vdd*(floor(gain/8) - 2*floor(gain/16))}
Rgain0 g0 gain0 1k
Rgain1 g1 gain1 1k
Rgain2 g2 gain2 1k
Rgain3 g3 gain3 1k
.ends codes

* tester calibration: 1 pF driven through 50 Ohm with 10 ns edges
* A step of q/1pF at time t0 puts q on the input.
.subckt calibration in step=0.3204m t0=5u
Vcal drive 0 PWL(0 0 {t0} 0 {t0+10n} {step})
Rcal drive plate 50
Ccal plate in 1p
.ends calibration

* BGO light pulse, 0.3 us decay
* EXP gives charge peak*(td2 - td1 + 300n - 1n), so peak = charge/304n.
.subckt scintillator in return charge=3.2044e-16 t0=5u
Isignal return in EXP(0 {charge/304n} {t0} 1n {t0+5n} 300n)
.ends scintillator

* operating-point aid
* ngspice's Newton iteration does not find the csa's operating point on its own: the input
* node carries only pA to nA and the leakage loop integrates. This bench transconductance
* pulls in toward the point where the csa output is within 100 mV of vref, which leaves room
* for the leakage loop's offset. Inside that window it is a smooth dead zone, under 4 pA
* within 70 mV and under 10 fA within 40 mV, so the operating point,
* .ac and .noise are the transistors' alone. Its gate source drops to zero 1 ns into a
* transient.
.subckt operating_point_aid in amp vref gm=300n window=100m edge=5m
Vgate gate 0 PWL(0 1 1n 0)
Baid vref in I={gm}*{edge}*(ln(1 + exp((v(amp) - v(vref) - {window})/{edge}))
+ - ln(1 + exp((v(vref) - v(amp) - {window})/{edge})))*v(gate)
.ends operating_point_aid

* power-up aid
* With the power-up path free, Newton's iteration wanders between the interval's states and fails
* at -40 C. This holds the power-up path's logic nets and its two currents at the levels where
* the channel's own gates hold them at its operating point, so it carries pA there and leaves
* that point the transistors' alone. It drops out 1 ns into a transient, like the operating-point
* aid. near, high_low and running are nets inside the csa. The far-low detector's drain is left
* free, since it sits about 0.55 V up on its follower, and held at 0 V it took the follower down,
* which then spent over 10 us returning while the csa output drifted.
.subckt power_up_aid hold early boost powerup ireplica ipowerup near high_low running vdd
+ g=1m
Vgate gate 0 PWL(0 1 1n 0)
Bhold hold 0 I={g}*v(hold)*v(gate)
Bearly early 0 I={g}*v(early)*v(gate)
Bboost boost 0 I={g}*v(boost)*v(gate)
Bpowerup powerup 0 I={g}*v(powerup)*v(gate)
Breplica ireplica 0 I={g}*v(ireplica)*v(gate)
Bcurrent ipowerup 0 I={g}*v(ipowerup)*v(gate)
Bnear vdd near I={g}*(v(vdd) - v(near))*v(gate)
Bhigh vdd high_low I={g}*(v(vdd) - v(high_low))*v(gate)
Brunning vdd running I={g}*(v(vdd) - v(running))*v(gate)
.ends power_up_aid
