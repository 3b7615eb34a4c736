* NONA csa alone, the circuit of its block benches
* The deck that includes it runs benches/csa_leakage.control once for each leakage.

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

