NONA channel start-up after a 1 ms supply ramp
.param ramp=1m run=50u
.include $ROOT/benches/startup.spice
.end
