* zero_supply: charge at diff after a 10 mV supply step at 0 N in fine
* dattap.zero runs this deck with the corner's header, the blocks' netlist
* and the taxel included before it, and sets the times release, supply_step,
* force_step and stop, the step's rise and edge, and the force's ramp.

* The blocks are those of the hold bench. The loop moves the gate with its
* balance point, which follows the step, so the charge is read as diff less
* the gate. A 1 N step later in the same run gives the charge of one newton.
* Both settle within 1 ms at every corner (schematic), well before their reads.
.options abstol=1e-14 chgtol=1e-18
.param edge = 5n
.csparam stop = {stop}

Vdd vdd 0 pwl(0 {vdd} {supply_step} {vdd} {supply_step + supply_edge} {vdd + supply_rise})
Iref iref 0 5n
Vreset reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Rreset reset_drive reset 1k
Creset reset 0 5f
Rrange range 0 1k
Crange range 0 5f
Vforce force 0 pwl(0 0 {force_step} 0 {force_step + ramp} 1)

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
set num_threads=1
save v(vdd) v(gate) v(diff) v(plate) v(force) v(reset)
tran 100u $&stop 0 100u
write zero_supply.raw v(vdd) v(gate) v(diff) v(plate) v(force) v(reset)
rusage time
.endc
