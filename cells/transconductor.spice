.subckt transconductor vdd vss vin exc

* half the stack width: I_exc at rest is about half the neuron leak
XMp3 exc vin vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58
.ends transconductor
