.subckt busnel_cfoa y x xs z w vbn vbnc vbp vbpc vbg vdd vss

* x is fed back to the input whose rise raises g, since the inverter inverts
xota xs y g vbp vbnc vbpc vbg vdd vss busnel_ota
xccii g x z vbp vdd vss busnel_ccii
xbuf z w vbn vdd vss busnel_buffer

.ends busnel_cfoa
