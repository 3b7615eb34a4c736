NONA csa: reset decay at 31 pA and 1 nA of leakage
.include $ROOT/benches/csa.spice

.control
set num_threads=1
let step_case = 0
let stop_time = 95u
let leakvalue = 31p
set label = "31pa"
.include $ROOT/benches/csa_leakage.control
let leakvalue = 1n
set label = "1na"
.include $ROOT/benches/csa_leakage.control
.endc
.end
