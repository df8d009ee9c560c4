.subckt neuron vdd vss exc leak thr refr spike

* DPI INPUT PAIR
* Both share a well on exc. The diode side feeds the membrane and hands the
* current over to the threshold side as mem approaches thr. Small, since the
* pair only steers I_exc and its well loads exc.
XMthr vss thr exc exc sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin mem mem exc exc sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MEMBRANE
* 2 pF: large against the kick and wire loads, and slow enough that I_exc
* under a nanoampere gives rates in the hundreds of hertz
XCmem mem vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* one unit of the eight in the leak diode
XMleak cascode leak vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cascode on thr: each spike swings mem across the rail, and without it the
* leak device kicks the leak line by some 20 mV. Wide, so that at tens of
* picoamperes it leaves the leak device near 0.16 V at tt.
XMleakc mem thr cascode vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POSITIVE FEEDBACK
* The sensing branch grows exponentially with mem and is mirrored back onto it
* one to one. The long sensing device keeps its current small until mem nears
* the threshold.
XMsense sense mem vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsensep sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb feedback sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cut once the refractory node rises, so the reset does not fight the feedback
XMfbgate mem refractory feedback vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* long first stage limits the crossover current while mem sits below threshold
XMo1p spike_b mem vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo1n spike_b mem vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* short second stage drives SPIKE, its load and the kick capacitor
XMo2p spike spike_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2n spike spike_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFRACTORY
* long, so the refractory node rises after mem has crossed the output stage
XMrefon refractory spike_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 0.45 pF, so the wide range tops out near 5 kHz at ff_hot
XCref refractory vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Half the refr diode's current, for a refractory period near 0.2 ms. The
* top wide steps at ff_hot drive I_exc past a microampere, where only the
* refractory's release still moves the rate.
XMrefoff refractory refr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long, so its leakage at rest stays well below the membrane leak
XMreset mem refractory vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SPIKE KICK
* About 0.1 pF from spike back onto mem lifts mem by some 80 mV as the
* spike starts and drops it by as much as the spike ends. The hysteresis
* leaves no balance point for the reset to settle at halfway, which a
* simulator taking long steps would otherwise find.
XCkick mem spike sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* BIAS DECOUPLING
* thr and refr are diodes at 2.5 nA, so 1.5 pF and 1 pF settle in tens of
* microseconds. Both pass near mem in the layout, and thr also carries the
* leak cascode's kick.
XCthr thr vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCrefr refr vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends neuron
