busnel model block: bias supply current and vbg tracking
.include header.spice
.include $ROOT/cells/busnel_bias.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vsupply vdd vdd_bias dc 0
ibias vdd_bias iref dc 20n
rref vdd_bias iref 1g
cref vdd_bias iref 1p
vcm cm 0 dc 0 ac 1
xbias iref iref cm vbn vbnc vbp vbpc vbg fd fd vdd_bias vss busnel_bias

* the bias lines drive gates alone, so no load is placed on them
.control
set num_threads=1
op
let bias_iq_na = i(vsupply)*1e9
echo "bias_iq_na = $&bias_iq_na"
ac lin 1 50 50
let vbg_slope = real(v(vbg))
echo "vbg_slope = $&vbg_slope"
.endc
.end
