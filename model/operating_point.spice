* rails, reference and bias
vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
ibias vdd iref dc 20n
rref vdd iref 1g
cref vdd iref 1p
vcm cmsrc 0 dc 0
rcm cmsrc cm 125k
xbias iref iref cm vbn vbnc vbp vbpc vbg fd fd vdd vss busnel_bias

* balanced half in differential mode, x loop closed at dc only
xota_op fb_op 0 g_op vbp vbnc vbpc vbg vdd vss busnel_ota
xccii_op g_op x_op z_op vbp vdd vss busnel_ccii
xrg_op x_op 0 vss rhigh w=0.5u l=77u
lfb_op x_op fb_op 1g
xrt_op z_op vdd vss rhigh w=0.5u l=77u b=20
xrb_op z_op vss vss rhigh w=0.5u l=77u b=21
xbuf_op z_op w_op vbn vdd vss busnel_buffer

* bias lines of the block under test
* the two sides' currents into the shared lines cancel in differential mode, so the block
* under test sees its bias held at the operating point
vhold_vbn hbn 0 dc 0
vhold_vbnc hbnc 0 dc 0
vhold_vbp hbp 0 dc 0
vhold_vbpc hbpc 0 dc 0
vhold_vbg hbg 0 dc 0
