model channel: whole channel at one force in one range, from its own park
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice

.param park = 5m ramp = 1m edge = 5n
Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {park} {vdd} {park + edge} 0)
Vrange range_drive 0 {wide * vdd}
Vforce force 0 pwl(0 0 {park + 0.1m} 0 {park + 0.1m + ramp} {level})
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
* Above a 20 us step the neuron now and then fires early.
tran 10u @stop@ 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
write @out@.raw v(spike) reset range v(force) v(vdd)
.endc
