.subckt fixture vdd vss iref force reset_drive range_drive spike
* The taxel's driven plate sits on the channel's PLATE. RESET and RANGE
* arrive through the output impedance of a logic driver, and SPIKE drives
* the input of the next stage.
Xtaxel plate taxel force taxel
Rreset reset_drive reset 1k
Rrange range_drive range 1k
Creset reset vss 5f
Crange range vss 5f
Xdut vdd vss taxel plate iref reset range spike dattap
Cspike spike vss 10f
* The operating point can leave the neuron halfway through a reset, where the
* kick capacitor holds it only in transient, and the neuron then fires once
* after the start. Both names of the membrane, the extraction's and the
* schematic's, point the solver at its rest.
.nodeset v(xdut.xneuron_mem)=0 v(xdut.xneuron.mem)=0
.ends fixture
