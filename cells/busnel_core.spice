.subckt busnel_core y1 y2 x1 xs1 x2 xs2 z1 z2 w1 w2 vbn vbnc vbp vbpc vbg vdd vss
xcfoa1 y1 x1 xs1 z1 w1 vbn vbnc vbp vbpc vbg vdd vss busnel_cfoa
xcfoa2 y2 x2 xs2 z2 w2 vbn vbnc vbp vbpc vbg vdd vss busnel_cfoa
.ends busnel_core
