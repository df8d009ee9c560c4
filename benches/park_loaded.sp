park_loaded: parks under load, unloaded afterwards, fine then wide, with a refresh between
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* TIMING
* The force rises under park well before each release, so the park settles
* at the load, and comes off over the first millisecond after release.
.param park = 5m ramp = 1m edge = 5n lag = 0.1m
.param load = 0.5m quiet = 100m press = 40m spare = 0.5m
.param r1 = {park}
.param p2 = {r1 + ramp + quiet + spare}
.param r2 = {p2 + park}
.param p3 = {r2 + lag + ramp + press}
.param r3 = {p3 + park}
.param stop = {r3 + ramp + quiet + spare}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {r1} {vdd} {r1 + edge} 0 {p2} 0 {p2 + edge} {vdd} {r2} {vdd} {r2 + edge} 0
+ {p3} 0 {p3 + edge} {vdd} {r3} {vdd} {r3 + edge} 0)
Vrange range_drive 0 pwl(0 0 {p3 + lag} 0 {p3 + lag + edge} {vdd})
Vforce force 0 pwl(0 0 {load} 0 {load + ramp} 5 {r1} 5 {r1 + ramp} 0
+ {r2 + lag} 0 {r2 + lag + ramp} 5
+ {p3 + load} 5 {p3 + load + ramp} 20 {r3} 20 {r3 + ramp} 0)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
save v(spike) v(vdd) v(force) v(xbench.reset) v(xbench.range) v(xbench.xdut.diff) vdd#branch
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
let diff = v(xbench.xdut.diff)
* the reference current leaves VDD through the mirror diode, so it is in here
let ivdd = -i(vdd)
write park_loaded.raw v(spike) reset range v(force) v(vdd) diff ivdd
rusage time
.endc
.end
