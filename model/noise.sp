busnel model block: input-referred noise density of one cfoa in differential mode
.include header.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/model/operating_point.spice

* one cfoa as in the amplifier: x into half of r_g, z into its divider, the buffer into 10 pF
* its bias lines are held, since the bias block's own noise reaches both sides alike
vy y 0 dc 0 ac 1
xota xs y g hbp hbnc hbpc hbg vdd vss busnel_ota
vxs xs x dc 0
xccii g x z hbp vdd vss busnel_ccii
xrg x 0 vss rhigh w=0.5u l=77u
xrt z vdd vss rhigh w=0.5u l=77u b=20
xrb z vss vss rhigh w=0.5u l=77u b=21
xbuf z w hbn vdd vss busnel_buffer
cload w 0 10p
xwx x vss ddnwpsub ab=1192p pb=230u
.include wiring_ota.spice
.include wiring_ccii.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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

* keep the default sparse solver, klu gives wrong .noise results
noise v(w) vy dec 20 0.5 200 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let cfoa_noise_uvrms = inoise_total*1e6
if cfoa_noise_uvrms > 0
  echo "cfoa_noise_uvrms = $&cfoa_noise_uvrms"
else
  echo "error: no input-referred noise"
  quit 1
end
.endc
.end
