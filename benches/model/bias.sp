model bias: mirror bank alone, its bias voltages at IREF and 1 % above
* The second point gives the nbias diode's n U_T, which the model uses to turn
* an nfet threshold mismatch into a current ratio.
Vdd vdd 0 {vdd}
Iref iref 0 5n
Vrange range 0 {wide * vdd}
Xbias vdd 0 iref range nbias offset leak thr refr mirror_bank

.control
dc iref 5n 5.05n 0.05n
write @out@.raw v(iref) v(nbias) v(offset) v(leak) v(thr) v(refr)
.endc
