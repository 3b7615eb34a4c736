NONA csa: step response and output level at 200 pA of leakage
.include $ROOT/benches/csa.spice

.control
set num_threads=1
let step_case = 1
let stop_time = 160u
let leakvalue = 200p
set label = "200pa"
.include $ROOT/benches/csa_leakage.control
.endc
.end
