.subckt level_stage vdd vss diff offset vin

* a twin of the input device, so it carries the same 20 nA at park
XMp1 vin diff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Same length as the stack and the transconductor. Its own well on vin keeps
* the translinear loop free of body effect.
XMp2 vss offset vin vin sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
.ends level_stage
