spread: rate at 5 N in fine from its own park
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* The fine bench's 5 N part alone, with its timing. dattap.spread runs it at
* each supply and temperature of the grid and names the raw file.
.param park = 5m ramp = 1m edge = 5n
.param high = 35m
.param r2 = {park}
.param stop = {r2 + 0.1m + ramp + high}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {r2} {vdd} {r2 + edge} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {r2 + 0.1m} 0 {r2 + 0.1m + ramp} 5)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
save v(spike) v(vdd) v(force) v(xbench.reset) v(xbench.range)
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
write @out@.raw v(spike) reset range v(force) v(vdd)
rusage time
.endc
.end
