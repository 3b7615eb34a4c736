NONA channel start-up after a 10 us supply ramp, run for 3 ms
* The slow loop's boost and the leakage at 85 C settle over hundreds of us.
.param ramp=10u run=3m
.include $ROOT/benches/startup.spice
.end
