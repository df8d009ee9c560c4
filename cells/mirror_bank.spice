.subckt mirror_bank vdd vss iref range nbias offset leak thr refr

* REFERENCE
* Every PMOS leg is built from one 175 um2 unit, and every NMOS ratio from
* repeated units of one size, so the ratios hold over process and
* temperature and each device stays within its share of the mismatch budget.
* 5 nA into two units
XMref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMref2 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* INPUT STAGE BIAS
XMnbp1 nbias iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnbp2 nbias iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* one 64 um2 unit at 5 nA; the input stage sinks four each
XMnbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OFFSET STACK
* Two diodes fed by I_off, the lower in its own well and a twin of the level
* stage's Mp2. Wide, so that two V_SG leave the sink headroom at 1.62 V and
* 0 C. The replica's sink sits at the same point.
XMstu stack stack vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMstl offset offset stack stack sky130_fd_pr__pfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58
* 2.5 nA into a diode of two 100 um2 units
XMofp offdiode iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMofn1 offdiode offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMofn2 offdiode offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fine sink, one unit, 1.25 nA; I_off enters the idle current squared
XMoff offset offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Wide adds six units in series, a sixth of the fine sink, so the idle
* ratio rises by about 1.4.
* minimum switch, small against the six units below it
XMoffw offset range wide1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffw1 wide1 offdiode wide2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffw2 wide2 offdiode wide3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffw3 wide3 offdiode wide4 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffw4 wide4 offdiode wide5 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffw5 wide5 offdiode wide6 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffw6 wide6 offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LEAK REPLICA
* A copy of the parked input device, level stage and transconductor. Its
* stack runs at twice the fine I_off and its output device is four times
* the transconductor, so it carries 16 times I_exc at 0 N. Eight diode units
* hand one unit's share to the neuron, which leaks twice I_exc at 0 N: the
* fine idle ratio is set by geometry and tracks the loop's errors.
XMrdiff rdiff rdiff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMrsink rsink nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the input stage's sink cascode, so the replica's sink sits at the same drain voltage
XMrcas rdiff rdiff rsink vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMrp1 rvin rdiff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMrp2 vss roffset rvin rvin sky130_fd_pr__pfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMrstu rstack rstack vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMrstl roffset roffset rstack rstack sky130_fd_pr__pfet_01v8 w=44 l=4 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMroff1 roffset offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMroff2 roffset offdiode vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrp3a leak rvin vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMrp3b leak rvin vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 ad=25.52 as=25.52 pd=176.58 ps=176.58
* Each spike pulls the neuron's leak device off its drain, and its channel
* charge kicks the line. Eight units to the neuron's one keep the kick near
* 2 mV and settle the line faster than one unit would.
XMlkn1 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn2 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn3 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn4 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn5 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn6 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn7 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlkn8 leak leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NEURON BIASES
* 2.5 nA each. thr sits near 0.39 V at tt for the threshold side of the
* DPI pair and the leak cascode. The neuron's refractory device, 2/2 um,
* copies half of this 4/2 um diode's current.
XMthp thr iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMthn thr thr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrfp refr iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=12.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMrfn refr refr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mirror_bank
