* hold: input-node charge drift while a force is held
* dattap.hold runs this deck once for each level, with the corner's header,
* the blocks' netlist and the taxel included before it, the parameters level
* (N), wide (0 or 1) and hold (s) set, and a current probe of every device on
* the gate added to its save and measure lines.

* The input stage runs with its mirror bank, plate driver, level stage and
* transconductor and no neuron, so a hold takes long steps and a grip of
* seconds fits in CI.
* The loop holds the gate within microvolts, so the charge is read at diff
* and the solver's tolerances are tightened below the leakage budget. Each
* level has its own park at 0 N in its range. Its drift over the hold, from 5
* ms after release, is divided by the shift of diff for one more newton at
* that force, read 4 ms after the step.
* reltol stays at the configuration's 1e-5: at ff_hot 1e-4 and 1e-6 read the
* same drift within 0.2 % on the whole channel. abstol stays at 10 fA, the
* leakage budget: at 0.1 fA and 1e-20 C the whole channel's three levels
* read within 2.2 % of these settings.
.options abstol=1e-14 chgtol=1e-18

* TIMING
.param park = 5m edge = 5n ramp = 1m
.param release = {park}
.param start = {release + 5m}
.param end = {start + hold}
.param stop = {end + 5m}
.param longest = {hold / 1000}
.csparam start = {start}
.csparam end = {end}
.csparam stop = {stop}
.csparam longest = {longest}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Rreset reset_drive reset 1k
Creset reset 0 5f
Vrange range_drive 0 {wide * vdd}
Rrange range_drive range 1k
Crange range 0 5f
Vforce force 0 pwl(0 0 {release + 1m} 0 {release + 1m + ramp} {level}
+ {end + 1m} {level} {end + 1m + ramp} {level + 1})

* BLOCKS
* exc sits where the neuron holds it at rest
Xtaxel plate gate force taxel
Xinput vdd 0 gate diff nbias reset range input_stage
Xplate vdd 0 nbias plate plate_driver
Xlevel vdd 0 diff nbias offset vin level_stage
Xgm vdd 0 vin exc transconductor
Vexc exc 0 0.5
Xbias vdd 0 iref range nbias offset leak thr refr mirror_bank

.control
save v(gate) v(plate) v(diff) v(xinput.park) @save@
tran 100u $&stop 0 $&longest
let after = end + 4m
meas tran diff_start find v(diff) at=$&start
meas tran diff_end find v(diff) at=$&end
meas tran diff_step find v(diff) at=$&after
meas tran gate_end find v(gate) at=$&end
meas tran plate_end find v(plate) at=$&end
meas tran park_end find v(xinput.park) at=$&end
@measure@
let drift_n = abs(diff_end - diff_start) / abs(diff_step - diff_end)
let gate_park_mv = 1e3 * (gate_end - park_end)
print drift_n gate_park_mv
rusage time
.endc
