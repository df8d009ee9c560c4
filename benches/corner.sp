corner: parked gate voltage, drive, I_exc exponent, idle ratios and offset headroom
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* The channel parks, is released at 0 N and is pressed to 5 N in the fine
* range. A second level stage and transconductor, with their own mirror
* bank, are then swept over diff to give I_exc at the diff of each force, in
* both ranges. A copy of the neuron's cascoded leak device, held in
* saturation, gives the leak that the idle ratios compare I_exc(0 N) with.
.param release = 1m ramp = 1m stop = 8m
Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 5n} 0)
Vrange range_drive 0 0
Vforce force 0 pwl(0 0 {release + 1m} 0 {release + 1m + ramp} 5)
Xbench vdd 0 iref force reset_drive range_drive spike fixture

* TRANSFER COPY
Iref_sweep iref_sweep 0 5n
Xsweep_bias vdd 0 iref_sweep 0 sweep_nbias sweep_offset sweep_leak sweep_thr sweep_refr mirror_bank
Vsweep sweep_diff 0 0.8
Xsweep_level vdd 0 sweep_diff sweep_nbias sweep_offset sweep_vin level_stage
Xsweep_gm vdd 0 sweep_vin sweep_exc transconductor
Vexc sweep_exc 0 1
Iref_wide iref_wide 0 5n
Xwide_bias vdd 0 iref_wide vdd wide_nbias wide_offset wide_leak wide_thr wide_refr mirror_bank
Xwide_level vdd 0 sweep_diff wide_nbias wide_offset wide_vin level_stage
Xwide_gm vdd 0 wide_vin wide_exc transconductor
Vexc_wide wide_exc 0 1
XMleak_copy sweep_cascode sweep_leak 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMleakc_copy sweep_mem sweep_thr sweep_cascode 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmem sweep_mem 0 0.3

.control
set num_threads=1
tran 10u 8m 0 10u
meas tran park_gate_v find v(xbench.taxel) at=0.9m
meas tran park_plate_v find v(xbench.plate) at=0.9m
meas tran rest_diff find v(xbench.xdut.diff) at=1.9m
meas tran rest_exc find v(xbench.xdut.exc) at=1.9m
meas tran offset_v find v(xbench.xdut.offset) at=1.9m
meas tran pressed_diff find v(xbench.xdut.diff) at=7.9m
let drive_v = park_gate_v - park_plate_v
let delta_5n_v = pressed_diff - rest_diff
let delta_0p5n_v = delta_5n_v * tanh(0.5 / 20) / tanh(5 / 20)
let at_0p5n = rest_diff + delta_0p5n_v
let at_5n = rest_diff + delta_5n_v
let low = rest_diff - 0.05
let high = at_5n + 0.05
print park_gate_v drive_v delta_5n_v offset_v
set at_rest = "$&rest_diff"
set at_0p5n = "$&at_0p5n"
set at_5n = "$&at_5n"

* I_exc against diff, with exc held where the neuron holds it at rest
alter vexc dc = rest_exc
alter vexc_wide dc = rest_exc
dc vsweep $&low $&high 2m
let exc_a = abs(i(vexc))
meas dc exc_rest_a find exc_a at=$at_rest
meas dc exc_0p5n_a find exc_a at=$at_0p5n
meas dc exc_5n_a find exc_a at=$at_5n
let exc_efolds = ln(exc_5n_a / exc_0p5n_a)
let wide_a = abs(i(vexc_wide))
let leak_all_a = abs(i(vmem))
meas dc exc_wide_rest_a find wide_a at=$at_rest
meas dc leak_a find leak_all_a at=$at_rest
let idle_ratio_fine = exc_rest_a / leak_a
let idle_ratio_wide = exc_wide_rest_a / leak_a
print exc_rest_a exc_efolds leak_a idle_ratio_fine idle_ratio_wide
rusage time
.endc
.end
