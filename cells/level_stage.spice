.subckt level_stage vdd vss diff nbias offset vin

* a twin of the input device, so it carries the same 20 nA at park
XMp1 vin diff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Same length as the stack and the transconductor. Its own well on vin keeps
* the translinear loop free of body effect, and its gate-to-well capacitance
* is then the larger part of vin's, so it has the least area that the
* matching budget allows.
XMp2 tail offset vin vin sky130_fd_pr__pfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58

* CURRENT BOUND
* A park under load leaves diff below its park point once the taxel is
* unloaded, and Mp1 would then carry exponentially more. This sink passes
* about 2.4 times I1 (2.3 at ss_cold, 2.7 at ff_hot), so at rest it sits in
* triode some 14 mV above vss and leaves Mp2 and the loop as they were.
* Short and narrow: in triode its gate-drain capacitance couples the tail
* onto nbias, which also sets the input stage's sink inside its loop, and a
* 64/4 um sink cost that loop 11 degrees of margin.
XMbound tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* CURRENT FLOOR
* At the top of wide Mp1 falls below a picoampere, and vin, with some 1 pF
* on it, would then settle over a tenth of a second. Some 6 pA from vdd sets
* the lowest current that vin sees, a time constant near 7 ms at ff_hot.
* Before the plate driver, at 5 N in fine, where Mp1 carried 83 pA at
* ff_hot, it lowered I_exc by 5.4 % there and by 0.6 % at tt (schematic
* block runs with and without it). It caps I_exc near 90 nA at ff_hot, five
* times the 18 nA that the model's neuron law gives for the 20 N rate in wide
* at ff_hot (model bench, CI run of commit ae7c562).
* 0.17 nA from a narrow nbias sink at tt (0.15 to 0.20 nA over the corners)
XMfloorn fgate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four diode units against one output 10 times longer, for 6 pA at ff_hot
XMfloord1 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfloord2 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfloord3 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfloord4 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfloor vin fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends level_stage
