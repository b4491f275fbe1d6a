.subckt busnel_cfoa y x xs z w vbn vbnc vbp vbpc vbg vdd vss

* xs is the ota input whose rise raises g, since the inverter inverts. it is joined to x in
* busnel, so the x loop can be opened outside the drawn core.
xota xs y g vbp vbnc vbpc vbg vdd vss busnel_ota
xccii g x z vbp vdd vss busnel_ccii
xbuf z w vbn vdd vss busnel_buffer
.ends busnel_cfoa
