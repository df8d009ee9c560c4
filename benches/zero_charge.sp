* zero_charge: the parked channel's operating point, for the charge on the gate
* dattap.zero runs this deck at the corner's temperature less and plus 5 K,
* with the header, the blocks' netlist and the taxel included before it, and
* puts in the vectors of every part on the gate net and the raw file's name.

* The operating point is parked at 0 N in fine, where the gate sits at the
* balance point that it keeps after a release. BSIM4 works out its terminal
* charges only in a transient, so a few steps follow the operating point and
* the last one is read. The reset switch conducts here and not in a hold; its
* whole part reads below 1e-4 N/K at every corner (schematic), so that
* difference is left out.
Vdd vdd 0 {vdd}
Iref iref 0 5n
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset 1k
Creset reset 0 5f
Rrange range 0 1k
Crange range 0 5f
Vforce force 0 0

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
save @save@
tran 1u 10u
write @out@ @save@
rusage time
.endc
