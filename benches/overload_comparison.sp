NONA overload: recovery from 800000 e- with the pull-down held off, for comparison
.param held=1
.include $ROOT/benches/overload.spice
.end
