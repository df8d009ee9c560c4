.subckt input_stage vdd vss gate diff nbias reset range

* AMPLIFIER
* 192 um2, so the park twin matches within 1.9 mV at 3 sigma. W/L of 3 at
* 20 nA keeps V_SG low, which raises the drive on the taxel.
XMpdiff diff gate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* four nbias units, 20 nA
XMndiff sink nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Cascode, gate on park. Under force the gate sits below park by diff's rise
* over the stage's gain, and the switch's junction on the gate leaks in
* proportion. The cascode takes the sink's share out of that gain. W/L of 16
* keeps its V_GS low, so the sink still has some 0.2 V at ss_cold.
XMncas diff park sink vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PARK TWIN
* same devices at the same current, so park sits at the balance point of the gate
XMppark park park vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMnpark park_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the sink's cascode too, so the twin's sink sits at the same drain voltage
XMnpcas park park park_sink vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* FEEDBACK CAPACITORS
* Units of about 0.2 pF, drawn as A B A in one row inside a ring of
* dummies, so both sections share a centroid. A: two units on diff in both
* ranges. With the plate driver's 0.53 V drive they set the fine span of
* I_exc near 2.8 e-folds at every corner (schematic corner runs).
XCa1 gate diff sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa2 gate diff sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* B: one unit, its bottom plate switched by RANGE, so wide has 3/2 of the fine feedback
XCb gate bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESET T-SWITCH
* Under force diff rises, so no junction on the gate may sit on diff. The
* gate side has its well on park and its middle node is clamped to park
* while RESET is low, which leaves its junctions and channel within the
* twins' mismatch of zero bias at every force. Its junction on the gate is
* the gate's leakage at 70 C, so it has the least width and the least drain
* that a contact allows.
XMsgate gate reset_b middle park sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.139 pd=1.38 ps=1.5
* well on diff: a well on vdd would add about 1 V of body bias at ss_cold
XMsdiff middle reset_b diff diff sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum clamp, off while the switch conducts
XMclamp middle reset_b park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrip reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrin reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RANGE SWITCHES
* Minimum length: their on-resistance is far below the impedance of one unit at
* the loop's crossover, and small junctions keep the bottom plate light.
* Fine: bottom plate to park, the gate's own balance point, so that in fine
* section B holds no charge that moves with the supply or the temperature.
XMfine bottom range_b park vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide: bottom plate to diff through a transmission gate
XMwiden bottom range diff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwidep bottom range_b diff vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgip range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgin range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends input_stage
