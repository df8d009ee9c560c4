function: the drawn channel parked, released and pressed to 5 N in the fine range
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* TIMING
* RESET comes from a source, since the whole channel with its sequencer runs
* in the configuration that holds every row. The window holds at least five
* spikes at ss_cold.
.param park = 5m ramp = 1m edge = 5n window = 45m
.param stop = {park + 0.1m + ramp + window}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {park} {vdd} {park + edge} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {park + 0.1m} 0 {park + 0.1m + ramp} 5)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

* The gate starts far from its balance point, so the park must pull it in.
.ic v(xbench.taxel)=0.3

.control
set num_threads=1
save v(spike) v(vdd) v(force) v(xbench.reset) v(xbench.range)
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
write function_fine.raw v(spike) reset range v(force) v(vdd)
rusage time
.endc
.end
