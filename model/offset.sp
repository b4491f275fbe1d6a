busnel model block: rest levels of one cfoa, for its offset on each mismatch sample
.include header.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/model/operating_point.spice

* one cfoa as in the noise deck, its bias lines held at the bias block's levels
vy y 0 dc 0
xota xs y g hbp hbnc hbpc hbg vdd vss busnel_ota
vxs xs x dc 0
xccii g x z hbp vdd vss busnel_ccii
xrg x 0 vss rhigh w=0.5u l=77u
xrt z vdd vss rhigh w=0.5u l=77u b=20
xrb z vss vss rhigh w=0.5u l=77u b=21
xbuf z w hbn vdd vss busnel_buffer
cload w 0 10p

.control
set num_threads=1
op
let held_vbn = v(vbn)
let held_vbnc = v(vbnc)
let held_vbp = v(vbp)
let held_vbpc = v(vbpc)
let held_vbg = v(vbg)
set held_vbn = "$&held_vbn"
set held_vbnc = "$&held_vbnc"
set held_vbp = "$&held_vbp"
set held_vbpc = "$&held_vbpc"
set held_vbg = "$&held_vbg"
alter vhold_vbn dc = $held_vbn
alter vhold_vbnc dc = $held_vbnc
alter vhold_vbp dc = $held_vbp
alter vhold_vbpc dc = $held_vbpc
alter vhold_vbg dc = $held_vbg

* the output's rest level, which is offset times gain plus the z level's own spread
op
let w_rest_mv = v(w)*1e3
let x_offset_uv = (v(x) - v(y))*1e6
echo "w_rest_mv = $&w_rest_mv"
echo "x_offset_uv = $&x_offset_uv"
.endc
.end
