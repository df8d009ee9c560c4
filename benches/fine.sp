fine: rate at 0.5 N and 5 N, each from its own park
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* TIMING
* The low end gets a long window, since (n + 1) / window overstates it. The
* 5 N window holds at least seven spikes at ss_cold.
.param park = 5m ramp = 1m edge = 5n
.param low = 100m high = 35m
.param r1 = {park}
.param p2 = {r1 + 0.1m + ramp + low}
.param r2 = {p2 + park}
.param stop = {r2 + 0.1m + ramp + high}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {r1} {vdd} {r1 + edge} 0 {p2} 0 {p2 + edge} {vdd} {r2} {vdd} {r2 + edge} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {r1 + 0.1m} 0 {r1 + 0.1m + ramp} 0.5 {p2} 0.5 {p2 + ramp} 0 {r2 + 0.1m} 0 {r2 + 0.1m + ramp} 5)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
write fine.raw v(spike) reset range v(force) v(vdd)
rusage time
.endc
.end
