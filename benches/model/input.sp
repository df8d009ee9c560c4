model input: input stage alone, parked and pressed up its range
* The level stage loads diff, and the taxel's driven plate is on the plate
* driver. The force climbs in equal steps from its own park at 0 N, and diff
* is read at the end of each step. The steps are short against the leakage
* and long against the loop's settling.
.include $ROOT/benches/taxel.spice

Vdd vdd 0 {vdd}
Vnbias nbias 0 {nbias}
Voffset offset 0 {offset}
Vreset reset_drive 0 pwl(0 {vdd} {park} {vdd} {park + 5n} 0)
Vrange range_drive 0 {wide * vdd}
Rreset reset_drive reset 1k
Rrange range_drive range 1k
Creset reset 0 5f
Crange range 0 5f
Vforce force 0 pwl(@steps@)
Xtaxel plate gate force taxel
Xinput vdd 0 gate diff nbias reset range input_stage
Xlevel vdd 0 diff nbias offset vin level_stage
Xplate vdd 0 nbias plate plate_driver

* T-SWITCH PROBE
* A copy of the gate-side switch device, off, with 10 mV across it from its
* park-side node and well. Its current over the voltage is the conductance
* that a park offset leaks into the gate at 0 N.
Vprobe_park probe_park 0 {park_v}
Vprobe_gate probe_gate probe_park 10m
@probe@

.control
tran 10u @stop@ 0 10u
write @out@.raw v(gate) v(plate) v(diff) v(force) i(vprobe_gate)
.endc
