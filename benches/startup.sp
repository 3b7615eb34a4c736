NONA channel start-up after a 10 us supply ramp
.param ramp=10u run=50u
.include $ROOT/benches/startup.spice
.end
