function: whole channel with its sequencer, from power-up to a range change
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/seq_drive.spice
.include $ROOT/cells/dattap.spice

.model dattap_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/dattap_seq.vvp"]

* TIMING
* Requests and force changes fall between clock edges. Each force level is
* applied once ready is high and removed before the next park. The fine hold
* gives seven spikes at ss_cold, and the wide one only settles diff for its
* newtons-per-volt scale.
.param period = {1 / clock_hz}
.param start = 1m
.param press = 12m ramp = 1m hold = 35m
.param request = {52m + period / 4}
.param press_wide = 63m hold_wide = 5m
.param stop = 72m
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
* The clock reaches only the sequencer, so it runs as a digital source.
Xclock clk seq_clock
Vrst rst_n 0 pwl(0 0 {start} 0 {start + 2n} {vdd})
Vrange range_req 0 pwl(0 0 {request} 0 {request + 2n} {vdd})
Vrefresh refresh 0 0
Vforce force 0 pwl(0 0 {press} 0 {press + ramp} 5 {press + ramp + hold} 5 {press + 2 * ramp + hold} 0
+ {press_wide} 0 {press_wide + ramp} 5 {press_wide + ramp + hold_wide} 5 {press_wide + 2 * ramp + hold_wide} 0)
Xseq vdd 0 clk rst_n range_req refresh reset_drive range_drive ready seq_drive
Xbench vdd 0 iref force reset_drive range_drive spike fixture
Cready ready 0 10f

* PARK REFERENCE
* A second input stage with its own mirror bank, parked for the whole run,
* gives the DC park point that every release of the channel is held to.
Iref_park iref_park 0 5n
Xpark_bias vdd 0 iref_park 0 park_nbias park_offset park_leak park_thr park_refr mirror_bank
Xpark_input vdd 0 park_gate park_diff park_nbias vdd 0 input_stage
Xpark_level vdd 0 park_diff park_nbias park_offset park_vin level_stage

* The gate starts far from its balance point, so the first park must pull it in.
.ic v(xbench.taxel)=0.3

.control
set num_threads=1
* Above a 20 us step the neuron now and then fires early.
tran 10u $&stop 0 20u
let reset = v(xbench.reset)
let range = v(xbench.range)
let diff = v(xbench.xdut.diff)
write function.raw v(spike) reset range v(force) v(vdd) diff v(ready) v(xbench.taxel)

* park point as a one-point plot
let last = length(time) - 1
let park = v(park_diff)[last]
set tranplot = "$curplot"
setplot new
let diff = {$tranplot}.park
write function_park.raw diff
rusage time
.endc
.end
