wake: supply ramp under park, release at 0 N, force to 5 N over 1 ms
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

.param rise = 100u park = 5m ramp = 1m edge = 5n
.param stop = {park + 260m}
.csparam stop = {stop}

* SUPPLY AND REFERENCE RAMP
Vdd vdd 0 pwl(0 0 {rise} {vdd})
Iref iref 0 pwl(0 0 {rise} 5n)
Vreset reset_drive 0 pwl(0 0 {rise} {vdd} {park} {vdd} {park + edge} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {park} 0 {park + ramp} 5)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
let diff = v(xbench.xdut.diff)
let nbias = v(xbench.xdut.nbias)
let offset = v(xbench.xdut.offset)
let leak = v(xbench.xdut.leak)
let thr = v(xbench.xdut.thr)
let refr = v(xbench.xdut.refr)
let plate = v(xbench.plate)
write wake.raw v(spike) reset range v(force) v(vdd) diff nbias offset leak thr refr plate
rusage time
.endc
.end
