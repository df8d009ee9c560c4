wide: rate at 0 to 20 N in 2 N steps, each level from its own park
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* TIMING
* Each dwell holds six intervals at the slowest rate of its supply and at
* least 15 ms more. Below 10 N a supply under 1.7 V gets the dwells of
* ss_cold and a higher one those of tt. The 2 N window is long at every
* supply: with the plate driver's drive, flat over the corners, 2 N gives
* 18 Hz at ss_cold and 33 Hz at tt (extraction), the first spike late. The
* 0 N window is long, since (n + 1) / window overstates it. From 12 N up at the
* higher supplies, where vin runs on the level stage's floor current, the
* dwell also spans some six of vin's time constants at ff_hot, so the last
* two fifths read a settled rate. At 1.62 V and 0 C Mp1 carries some 100 pA
* at 20 N (a schematic run of the hold bench's blocks), and vin settles with
* a time constant near 0.3 ms.
.param park = 5m ramp = 1m edge = 5n settle = 0.1m
.param low = {vdd < 1.7}
.param d0 = {low ? 500m : 100m} d2 = {low ? 400m : 300m} d4 = {low ? 120m : 40m}
.param d6 = {low ? 60m : 25m} d8 = {low ? 40m : 25m} d10 = 25m d12 = {low ? 25m : 30m}
.param d14 = {low ? 25m : 40m} d16 = {low ? 25m : 40m} d18 = {low ? 25m : 40m} d20 = {low ? 25m : 40m}
.param r0 = {park}
.param r2 = {r0 + settle + ramp + d0 + park}
.param r4 = {r2 + settle + ramp + d2 + park}
.param r6 = {r4 + settle + ramp + d4 + park}
.param r8 = {r6 + settle + ramp + d6 + park}
.param r10 = {r8 + settle + ramp + d8 + park}
.param r12 = {r10 + settle + ramp + d10 + park}
.param r14 = {r12 + settle + ramp + d12 + park}
.param r16 = {r14 + settle + ramp + d14 + park}
.param r18 = {r16 + settle + ramp + d16 + park}
.param r20 = {r18 + settle + ramp + d18 + park}
.param stop = {r20 + settle + ramp + d20}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {r0} {vdd} {r0 + edge} 0
+ {r2 - park} 0 {r2 - park + edge} {vdd} {r2} {vdd} {r2 + edge} 0
+ {r4 - park} 0 {r4 - park + edge} {vdd} {r4} {vdd} {r4 + edge} 0
+ {r6 - park} 0 {r6 - park + edge} {vdd} {r6} {vdd} {r6 + edge} 0
+ {r8 - park} 0 {r8 - park + edge} {vdd} {r8} {vdd} {r8 + edge} 0
+ {r10 - park} 0 {r10 - park + edge} {vdd} {r10} {vdd} {r10 + edge} 0
+ {r12 - park} 0 {r12 - park + edge} {vdd} {r12} {vdd} {r12 + edge} 0
+ {r14 - park} 0 {r14 - park + edge} {vdd} {r14} {vdd} {r14 + edge} 0
+ {r16 - park} 0 {r16 - park + edge} {vdd} {r16} {vdd} {r16 + edge} 0
+ {r18 - park} 0 {r18 - park + edge} {vdd} {r18} {vdd} {r18 + edge} 0
+ {r20 - park} 0 {r20 - park + edge} {vdd} {r20} {vdd} {r20 + edge} 0)
Vrange range_drive 0 {vdd}
Vforce force 0 pwl(0 0
+ {r2 - park} 0 {r2 + settle} 0 {r2 + settle + ramp} 2
+ {r4 - park} 2 {r4 - park + ramp} 0 {r4 + settle} 0 {r4 + settle + ramp} 4
+ {r6 - park} 4 {r6 - park + ramp} 0 {r6 + settle} 0 {r6 + settle + ramp} 6
+ {r8 - park} 6 {r8 - park + ramp} 0 {r8 + settle} 0 {r8 + settle + ramp} 8
+ {r10 - park} 8 {r10 - park + ramp} 0 {r10 + settle} 0 {r10 + settle + ramp} 10
+ {r12 - park} 10 {r12 - park + ramp} 0 {r12 + settle} 0 {r12 + settle + ramp} 12
+ {r14 - park} 12 {r14 - park + ramp} 0 {r14 + settle} 0 {r14 + settle + ramp} 14
+ {r16 - park} 14 {r16 - park + ramp} 0 {r16 + settle} 0 {r16 + settle + ramp} 16
+ {r18 - park} 16 {r18 - park + ramp} 0 {r18 + settle} 0 {r18 + settle + ramp} 18
+ {r20 - park} 18 {r20 - park + ramp} 0 {r20 + settle} 0 {r20 + settle + ramp} 20)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
set num_threads=1
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
* the reference current leaves VDD through the mirror diode, so it is in here
let ivdd = -i(vdd)
write wide.raw v(spike) reset range v(force) v(vdd) ivdd
rusage time
.endc
.end
