onset: force at the first spike on a 5 N/s press from a park at 0 N, fine
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* TIMING
* The press starts 1 ms after release and would reach 5 N after a second.
* The run stops at the first spike.
.param park = 5m edge = 5n rate = 5 start = {park + 1m}
.param stop = {start + 1}
.csparam stop = {stop} start = {start} high = {0.95 * vdd}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {park} {vdd} {park + edge} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {start} 0 {stop} {rate * (stop - start)})
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
* a spike under the park does not stop the run
stop when time > $&start when v(spike) > $&high
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
write onset.raw v(spike) reset range v(force) v(vdd)
rusage time
.endc
.end
