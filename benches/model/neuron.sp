model neuron: neuron alone on a fixed input current
Vdd vdd 0 {vdd}
Vleak leak 0 {leak}
Vthr thr 0 {thr}
Vrefr refr 0 {refr}
Iexc vdd exc {current}
Xneuron vdd 0 exc leak thr refr spike neuron
Cspike spike 0 10f

.control
* the corner's supply and temperature, or a point of the spread's grid
option temp = @temperature@
alter vdd dc = @supply@
* Above a 20 us step the neuron now and then fires early.
tran 10u @stop@ 0 20u
write @out@.raw v(spike) v(vdd) v(exc)
.endc
