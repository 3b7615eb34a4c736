NONA csa: preamplifier and reset loop margins, Tian probes

.param leak=200p tail=350n cdet=10p in0={vdd-0.59} amp0=1.2 hold0=0.47

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias dc 5u
Ireset vdd ireset dc {tail}

* detector
Cdet in vdd {cdet}
Ileak vdd in dc {leak}
Vtest test 0 0

* the channel after its power-up: phases low, ipowerup cleared, nothing on ireplica and islow
Xcsa_bias ibias vbleed vload vcascode vbuffer 0 0 vdd 0 csa_bias
Xcsa in test amp fb sense buf vref vbleed vload vcascode vbuffer ireset ireplica 0 islow hold
+ 0 0 0 vdd 0 csa

* preamplifier loop break, amp to fb
Vpreamp fb amp dc 0 ac 0
Ipreamp 0 fb dc 0 ac 0
* reset loop break, amp to sense
Vreset sense amp dc 0 ac 0
Ireset_probe 0 sense dc 0 ac 0

* shaper input stand-in
Cshaper buf shaper 31p
Rshaper shaper shaperref 36k
Vshaper shaperref 0 1.2

* The pA reset loops defeat a direct operating point, so a dc sweep walks the
* tail down from 350 nA and its last point seeds the small-signal runs.
.nodeset v(in)={in0} v(amp)={amp0} v(xcsa.vcomp)={hold0}

.control
set num_threads=1



let cdets = vector(5)
let leaks = vector(5)
let cdets[0] = 2p
let cdets[1] = 20p
let cdets[2] = 10p
let cdets[3] = 10p
let cdets[4] = 10p
let leaks[0] = 200p
let leaks[1] = 200p
let leaks[2] = 31p
let leaks[3] = 200p
let leaks[4] = 1n
let index = 0
while index < 5
  let cvalue = cdets[index]
  let lvalue = leaks[index]
  alterparam cdet = $&cvalue
  alterparam leak = $&lvalue
  alterparam tail = 350n
  reset
  dc ireset 350n 3.5n -3.5n
  let last = length(v(in)) - 1
  let inlast = v(in)[last]
  let amplast = v(amp)[last]
  let holdlast = v(xcsa.vcomp)[last]
  alterparam in0 = $&inlast
  alterparam amp0 = $&amplast
  alterparam hold0 = $&holdlast
  alterparam tail = 3.5n
  reset
  if index < 2
    alter vpreamp acmag = 1
    ac dec 20 10 1g
    let const.v1 = v(fb)
    let const.i1 = i(vpreamp)
    alter vpreamp acmag = 0
    alter ipreamp acmag = 1
    ac dec 20 10 1g
    let v2 = v(fb)
    let i2 = i(vpreamp)
    alter ipreamp acmag = 0
  else
    alter vreset acmag = 1
    ac dec 20 1 100meg
    let const.v1 = v(sense)
    let const.i1 = i(vreset)
    alter vreset acmag = 0
    alter ireset_probe acmag = 1
    ac dec 20 1 100meg
    let v2 = v(sense)
    let i2 = i(vreset)
    alter ireset_probe acmag = 0
  end
  let loopgain = -1/(1 - 1/(2*(const.i1*v2 - const.v1*i2) + const.v1 + i2))
  let gaindb = db(loopgain)
  let phasedeg = 180/pi*cph(loopgain)
  meas ac crossover when gaindb=0 fall=1
  meas ac phasecross find phasedeg when gaindb=0 fall=1
  meas ac gainlow find gaindb at=100
  let margin = 180 + phasecross
  while margin > 360
    let margin = margin - 360
  end
  let crosskhz = crossover/1e3
  if index = 0
    echo "preamp_pm_deg_2pf = $&margin"
    echo "preamp_crossover_khz_2pf = $&crosskhz"
  end
  if index = 1
    echo "preamp_pm_deg_20pf = $&margin"
    echo "preamp_crossover_khz_20pf = $&crosskhz"
  end
  if index = 2
    echo "reset_pm_deg_31pa = $&margin"
    echo "reset_crossover_khz_31pa = $&crosskhz"
  end
  if index = 3
    echo "reset_pm_deg_200pa = $&margin"
    echo "reset_crossover_khz_200pa = $&crosskhz"
  end
  if index = 4
    echo "reset_pm_deg_1na = $&margin"
    echo "reset_crossover_khz_1na = $&crosskhz"
  end
  let index = index + 1
end
.endc
.end
