.subckt busnel_cfoa y x z w vbn vbnc vbp vbpc vbg vdd vss

* x is fed back to the input whose rise raises g, since the inverter inverts
xota x y g vbp vbnc vbpc vbg vdd vss busnel_ota
xccii g x z vbp vdd vss busnel_ccii
xbuf z w vbn vdd vss busnel_buffer

* wire load estimates
xcwg g vss cparasitic c=20f
xcwx x vss cparasitic c=30f
xcwz z vss cparasitic c=20f
.ends busnel_cfoa
