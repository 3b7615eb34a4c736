NONA overload: recovery from 800000 e- with the pull-down armed
.param held=0
.include $ROOT/benches/overload.spice
.end
