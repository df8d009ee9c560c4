* hold_channel: input-node charge drift of the whole channel at one force
* dattap.hold --channel runs this deck once for each force level, with the
* corner's header, the channel's netlist, the taxel and the fixture included
* before it, the parameters level (N), wide (0 or 1) and hold (s) set, and
* the park node's name in that netlist put in. A review copy runs it in place
* of the hold bench's blocks. Each spike kicks diff, so the drift is also
* read between means of diff over 1 ms about each point.

* The loop holds the gate within microvolts, so the charge is read at diff
* and the solver's tolerances are tightened below the leakage budget. The
* level has its own park at 0 N in its range. Its drift over the hold, from
* 5 ms after release, is divided by the shift of diff for one more newton at
* that force, read 4 ms after the step.
* reltol stays at the configuration's 1e-5: at ff_hot 1e-4 and 1e-6 read
* the same drift within 0.2 %, and 1e-6 nearly doubles the run. vntol stays
* at its default, since a tighter one held the 20 N run over half an hour.
* abstol stays at 10 fA, the leakage budget: at 0.1 fA and 1e-20 C the
* 20 N run at ff_hot took 39 minutes against 6, and the three levels read
* within 2.2 % of these settings.
.options abstol=1e-14 chgtol=1e-18

* TIMING
.param park = 5m edge = 5n ramp = 1m
.param release = {park}
.param stop = {release + hold + 11m}
.csparam release = {release}
.csparam hold = {hold}
.csparam stop = {stop}

Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Vrange range_drive 0 {wide * vdd}
Vforce force 0 pwl(0 0 {release + 1m} 0 {release + 1m + ramp} {level}
+ {release + hold + 6m} {level} {release + hold + 6m + ramp} {level + 1})
Xbench vdd 0 iref force reset_drive range_drive spike fixture

.control
tran 10u $&stop 0 100u
let start = release + 5m
let end = start + hold
let after = end + 5m
meas tran diff_start find v(xbench.xdut.diff) at=$&start
meas tran diff_end find v(xbench.xdut.diff) at=$&end
meas tran diff_step find v(xbench.xdut.diff) at=$&after
meas tran gate_end find v(xbench.taxel) at=$&end
meas tran park_end find v(@park@) at=$&end
let start_low = start - 0.5m
let start_high = start + 0.5m
let end_low = end - 0.5m
let end_high = end + 0.5m
let after_low = after - 0.5m
let after_high = after + 0.5m
meas tran mean_start avg v(xbench.xdut.diff) from=$&start_low to=$&start_high
meas tran mean_end avg v(xbench.xdut.diff) from=$&end_low to=$&end_high
meas tran mean_step avg v(xbench.xdut.diff) from=$&after_low to=$&after_high
let drift_n = abs(diff_end - diff_start) / abs(diff_step - diff_end)
let drift_mean_n = abs(mean_end - mean_start) / abs(mean_step - mean_end)
let gate_park_mv = 1e3 * (gate_end - park_end)
print drift_n drift_mean_n gate_park_mv
rusage time
.endc
