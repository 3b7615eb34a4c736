NONA csa: reset decay, output level and step response at 31 pA, 200 pA and 1 nA of leakage
.include $ROOT/benches/csa.spice

.control
set num_threads=1
let step_case = 0
let stop_time = 95u
let leakvalue = 31p
set label = "31pa"
.include $ROOT/benches/csa_leakage.control
let step_case = 1
let stop_time = 160u
let leakvalue = 200p
set label = "200pa"
.include $ROOT/benches/csa_leakage.control
let step_case = 0
let stop_time = 95u
let leakvalue = 1n
set label = "1na"
.include $ROOT/benches/csa_leakage.control
.endc
.end
