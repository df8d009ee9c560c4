.subckt level_stage vdd vss diff nbias offset vin

* a twin of the input device, so it carries the same 20 nA at park
XMp1 vin diff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Same length as the stack and the transconductor. Its own well on vin keeps
* the translinear loop free of body effect.
XMp2 tail offset vin vin sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58

* CURRENT BOUND
* A park under load leaves diff below its park point once the taxel is
* unloaded, and Mp1 would then carry exponentially more. This sink passes
* about 2.4 times I1 (2.3 at ss_cold, 2.7 at ff_hot), so at rest it sits in
* triode some 14 mV above vss and leaves Mp2 and the loop as they were.
* Short and narrow: in triode its gate-drain capacitance couples the tail
* onto nbias, which also sets the input stage's sink inside its loop, and a
* 64/4 um sink cost that loop 11 degrees of margin.
XMbound tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends level_stage
