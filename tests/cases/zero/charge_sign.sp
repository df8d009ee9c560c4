charge sign: BSIM4 terminal charges against the charge that flows in
.include header.spice

* Each terminal steps 10 mV at 1 us while no DC current flows through it, so
* the integral of its current from 0.5 to 2.5 us is the charge it took.

* GATES IN WEAK INVERSION, as the input device
Vsp vp 0 1.8
Vgp gp 0 pwl(0 1.0 1u 1.0 1.1u 1.01)
XMgp dp gp vp vp sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
Vdp dp 0 0.9
Vgn gn 0 pwl(0 0.8 1u 0.8 1.1u 0.81)
XMgn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
Vdn dn 0 0.9

* DRAINS OF OFF DEVICES: overlap and junction
Vop op 0 pwl(0 0.9 1u 0.9 1.1u 0.91)
XMop op vp vp vp sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
Von on 0 pwl(0 0.9 1u 0.9 1.1u 0.91)
XMon on 0 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* DRAIN AND SOURCE OF ON DEVICES, TIED: channel charge as in a switch
Vcp cp 0 pwl(0 0 1u 0 1.1u 0.01)
XMcp tp cp tp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtp tp 0 1.5
Vcn cn 0 pwl(0 1.8 1u 1.8 1.1u 1.81)
XMcn tn cn tn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtn tn 0 0.3

.control
set num_threads=1
save @save@
tran 10n 3u 0 10n
write charge_sign.raw @save@
.endc
.end
