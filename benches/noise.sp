noise: input-referred force noise over 1 to 100 Hz, from .noise
.include $ROOT/benches/taxel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/dattap.spice

* The reset switch is off, and a noiseless bench-only 1 Tohm resistor holds
* the gate at its park point. The force source is in newtons, so the input
* noise reads in N.
Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 0
Vrange range_drive 0 0
Vforce force 0 dc 0 ac 1
Xbench vdd 0 iref force reset_drive range_drive spike fixture
Rdc xbench.taxel xbench.xdut.diff 1T noisy=0

.control
set num_threads=1
noise v(xbench.xdut.vin) vforce dec 20 1 100
setplot noise2
let force_rms_n = inoise_total
let output_rms_v = onoise_total
print force_rms_n output_rms_v

* PLATE over the same band, the driver's own share of the estimate
noise v(xbench.plate) vforce dec 20 1 100
setplot noise4
let plate_rms_uv = 1e6 * onoise_total
print plate_rms_uv
rusage time
.endc
.end
