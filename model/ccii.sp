busnel model block: ccii transconductances, miller branch and node admittances
.include header.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/model/operating_point.spice

* ccii under test, g x and z held at the operating point
xccii g x z hbp vdd_ccii vss busnel_ccii
vsupply vdd vdd_ccii dc 0
vg g 0 dc 0 ac 0
vx x 0 dc 0 ac 0
vz z 0 dc 0 ac 0
.include wiring_ccii.spice

.control
set num_threads=1

* operating point of the balanced half
op
let gate = v(g_op)
let xlevel = v(x_op)
let zlevel = v(z_op)
let held_vbp = v(vbp)
set gate = "$&gate"
set xlevel = "$&xlevel"
set zlevel = "$&zlevel"
set held_vbp = "$&held_vbp"
alter vhold_vbp dc = $held_vbp
alter vg dc = $gate
alter vx dc = $xlevel
alter vz dc = $zlevel

* supply current
op
let ccii_iq_na = i(vsupply)*1e9
echo "ccii_iq_na = $&ccii_iq_na"

* gate drive: x and z currents and the gate admittance
* the x current holds the miller branch as well, which the x drive gives alone. each
* analysis opens a new plot, so values are carried as strings
alter @vg[acmag] = 1
ac lin 1 100 100
let value = real(i(vx))
set x_g_lo = "$&value"
let value = imag(-i(vg))
set y_gg_lo = "$&value"
let value = -real(i(vz))*1e6
set gmz_us = "$&value"
ac lin 1 2k 2k
let value = mag(i(vz))*1e6
set gmz_mid_us = "$&value"
ac lin 1 50k 50k
let value = real(i(vx))
set x_g_hi = "$&value"
let value = imag(-i(vg))
set y_gg_hi = "$&value"
let value = -real(i(vz))*1e6
set gmz_hf_us = "$&value"

* x drive: miller branch and x admittance
alter @vg[acmag] = 0
alter @vx[acmag] = 1
ac lin 1 100 100
let w_lo = 2*pi*100
let value = (real(i(vg)) - $x_g_lo)*1e6
set gmx_us = "$&value"
let value = imag(i(vg))/w_lo*1e12
set cc_pf = "$&value"
let value = ($y_gg_lo - imag(i(vg)))/w_lo*1e15
set cg_lo_ff = "$&value"
let value = real(-i(vx) - i(vg))*1e9
set gx_ns = "$&value"
ac lin 1 50k 50k
let w_hi = 2*pi*50k
let value = (real(i(vg)) - $x_g_hi)*1e6
set gmx_hf_us = "$&value"
let value = real(1/i(vg))/1e6
set rnull_mohm = "$&value"
let value = ($y_gg_hi - imag(i(vg)))/w_hi*1e15
set cg_hf_ff = "$&value"
let value = imag(-i(vx) - i(vg))/w_hi*1e15
set cx_ff = "$&value"

* z drive: z admittance
alter @vx[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 100 100
let value = real(-i(vz))*1e9
set gz_ns = "$&value"
ac lin 1 50k 50k
let value = imag(-i(vz))/(2*pi*50k)*1e15
set cz_ff = "$&value"
let value = imag(i(vg))/(2*pi*50k)*1e15
set cgz_ff = "$&value"
let value = imag(i(vx))/(2*pi*50k)*1e15
set cxz_ff = "$&value"

if $gmx_us < 0.1 | $gmz_us < 0.1 | $cc_pf < 0.1 | $gx_ns <= 0 | $gz_ns <= 0
  echo "error: ccii parameters out of reach, gm_x $gmx_us uS, cc $cc_pf pF"
  quit 1
end
echo "gmx_us = $gmx_us"
echo "gmx_hf_us = $gmx_hf_us"
echo "gmz_us = $gmz_us"
echo "gmz_mid_us = $gmz_mid_us"
echo "gmz_hf_us = $gmz_hf_us"
echo "cc_pf = $cc_pf"
echo "rnull_mohm = $rnull_mohm"
echo "cg_lo_ff = $cg_lo_ff"
echo "cg_hf_ff = $cg_hf_ff"
echo "gx_ns = $gx_ns"
echo "cx_ff = $cx_ff"
echo "gz_ns = $gz_ns"
echo "cz_ff = $cz_ff"
echo "cgz_ff = $cgz_ff"
echo "cxz_ff = $cxz_ff"
.endc
.end
