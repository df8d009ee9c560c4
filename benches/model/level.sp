model level: level stage and transconductor alone, I_exc against diff
* exc is held at 0.5 V. The neuron alone holds it between 0.5 and 1.3 V over
* its working currents, and the model leaves that swing out. The second sweep
* lifts the offset line by 1 mV, which gives the transconductor's n U_T.
Vdd vdd 0 {vdd}
Vnbias nbias 0 {nbias}
Voffset offset 0 {offset}
Vdiff diff 0 1
Vexc exc 0 {exc}
Xlevel vdd 0 diff nbias offset vin level_stage
Xgm vdd 0 vin exc transconductor

.control
dc vdiff @low@ @high@ 1m
write @out@.raw v(diff) i(vexc)
alter voffset dc = @lifted@
dc vdiff @low@ @high@ 1m
write @out@_lifted.raw v(diff) i(vexc)
.endc
