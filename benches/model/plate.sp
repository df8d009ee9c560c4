model plate: plate driver beside the parked input stage, over supply and temperature
* RESET high holds the gate at its balance point, and RANGE low puts section
* B's bottom plate on park, as at a release at 0 N in fine. The level stage
* and transconductor give I_exc at rest with exc held, and the mirror bank
* gives the neuron's biases.
Vdd vdd 0 {vdd}
Iref iref 0 5n
Xbias vdd 0 iref 0 nbias offset leak thr refr mirror_bank
Xinput vdd 0 gate diff nbias vdd 0 input_stage
Xplate vdd 0 nbias plate plate_driver
Xlevel vdd 0 diff nbias offset vin level_stage
Xgm vdd 0 vin exc transconductor
Vexc exc 0 {exc}
* No current at DC; 1 A in the AC run, so PLATE's voltage there is its impedance
Iplate 0 plate dc 0 ac 1

.control
set num_threads=1
* BSIM4 computes its charges in a .dc sweep but not in .op, so each
* device's qg is saved from the sweeps themselves.
save v(gate) v(@park@) v(@copy@) v(plate) i(vexc) v(leak) v(thr) v(refr) @charges@
foreach temperature @temperatures@
  option temp = $temperature
  dc vdd @low@ @high@ @step@
  write @out@_{$temperature}.raw
end
* PLATE's impedance at 1 Hz at the corner, where the 2 pF MIM is 80 GOhm
option temp = @temp@
ac lin 1 1 1
write @out@_ac.raw v(plate)
rusage time
.endc
