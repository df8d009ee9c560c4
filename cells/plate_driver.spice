.subckt plate_driver vdd vss nbias plate

* TWIN
* 5 nA in 6/8 um, the input device's current density, so copy sits at the
* gate's balance point and follows it over supply, temperature and process
XMtwin copy copy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Two twins mirror 10 nA into the shifter. The copy node then settles where
* twin and shifter share the two nbias units below, so every current here
* follows nbias as the input stage's does, and nbias's noise and drift move
* copy and the gate alike.
XMup1 up copy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMup2 up copy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcopy1 copy nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy2 copy nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DRIVE
* PLATE = copy + V_GS(Mn) - V_SG(Mp). Mn sits in its own p-well in deep
* n-well with its body on its source: on the substrate its body effect would
* move the drive by 1.5 mV for each 10 mV of supply. Mn in weak inversion and
* Mp narrow in moderate inversion have nearly the same temperature
* coefficient at every process corner, which leaves the drive near 0.53 V
* and falling 0.14 to 0.25 mV/K, close to the 0.09 mV/K that cancels the
* input device's own gate charge.
* 5 nA in 64/4 um, four fingers
XMn1 up up copy copy sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn2 up up copy copy sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn3 up up copy copy sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn4 up up copy copy sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 5 nA in two 0.42/4 um fingers, well on their source
XMp1 plate plate up up sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp2 plate plate up up sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* One nbias unit's current, in four times its area, so its flicker noise
* stays below the narrow pair's. It still saturates at PLATE's 0.14 V at
* ss_cold.
XMplate plate nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DECOUPLING
* PLATE looks into some 16 MOhm at 1 Hz (the model bench prints it at each
* corner: 15.8 MOhm at ss_cold on the extraction of commit e0fa5f5), so its
* pole with 2 pF is near 5 kHz. 2 pF holds it while the force moves charge
* through the taxel and while the input loop crosses over.
XCplate plate vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends plate_driver
