busnel ccii block bench: the ota and inverters as a ccii+, x loaded by half of r_g
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_bias.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
ibias vdd iref dc 20n
rref vdd iref 1g
cref vdd iref 1p
vcm cmsrc 0 dc 0
rcm cmsrc cm 125k
xbias iref iref cm vbn vbnc vbp vbpc vbg fd fd vdd vss busnel_bias

* ccii+ under test: y driven, x into half of r_g, z held at the divider level
vy y ystep dc 0 ac 1
vstep ystep 0 dc 0 pwl(0 0 100u 0 101u 0.25 300u 0.25 301u -0.25 500u -0.25 501u 0)
xota x y g vbp vbnc vbpc vbg vdd vss busnel_ota
xccii g x z vbp vdd vss busnel_ccii
xrg x xl vss rhigh w=0.5u l=77u
xwx x vss ddnwpsub ab=900p pb=160u $ the ota input well on x, as busnel_ia places it on xs
vxl xl 0 dc 0
rzs z zs 1
vz zs 0 dc 8m
ixinject 0 x dc 0 ac 0
izinject 0 z dc 0 ac 0

* open-loop copy for the x node capacitance, gate held, miller capacitor included
xota2 x2 0 g2 vbp vbnc vbpc vbg vdd vss busnel_ota
xccii2 g2 x2 z2 vbp vdd vss busnel_ccii
xwx2 x2 vss ddnwpsub ab=900p pb=160u $ as xwx
vg2 g2 0 dc 0
rz2 z2 zs2 2.69meg
vzs2 zs2 0 dc 8m
vx2 x2 0 dc 0 ac 0

.control
set num_threads=1

* operating point, z offset current and trip point
op
let izos_na = (i(vz) - i(vxl))*1e9
let trip_mv = v(g)*1e3
let gate = v(g)
set gate = "$&gate"
let offset = v(x) - v(y)
set offset = "$&offset"
alter vg2 dc = $gate
echo "izos_na = $&izos_na"
echo "trip_mv = $&trip_mv"

* rest current of each inverter
let rest_x_na = @n.xccii.xpxa.nsg13_lv_pmos[ids]*1e9
let rest_xn_na = @n.xccii.xnxa.nsg13_lv_nmos[ids]*1e9
let rest_z_na = @n.xccii.xpza.nsg13_lv_pmos[ids]*1e9
let rest_zn_na = @n.xccii.xnza.nsg13_lv_nmos[ids]*1e9
if rest_x_na < 1 | rest_z_na < 1 | rest_xn_na < 1 | rest_zn_na < 1
  echo "error: no rest current in the inverters"
  quit 1
end
echo "rest_x_na = $&rest_x_na"
echo "rest_z_na = $&rest_z_na"
let rest = rest_x_na
set rest = "$&rest"

* largest pull-up and pull-down into the load, y stepped by 0.25 V each way
tran 0.2u 600u 0 0.2u
let iload = i(vxl)*1e9
let up_na = 0
let down_na = 0
meas tran up_na max iload from=100u to=300u
meas tran down_na min iload from=300u to=500u
let pullup_na = up_na
let pulldown_na = -down_na
if pullup_na <= 0 | pulldown_na <= 0
  echo "error: no drive into the load, $&pullup_na nA up and $&pulldown_na nA down"
  quit 1
end
let ratio_up = pullup_na/$rest
let ratio_down = pulldown_na/$rest
let classab_ratio = ratio_up
if ratio_down < ratio_up
  let classab_ratio = ratio_down
end
echo "pullup_na = $&pullup_na"
echo "pulldown_na = $&pulldown_na"

* drive held at the end of each step, after gn has returned to the replica
let up_end = 0
let down_end = 0
meas tran up_end avg iload from=280u to=300u
meas tran down_end avg iload from=480u to=500u
let held_up_na = up_end
let held_down_na = -down_end
if held_up_na <= 0 | held_down_na <= 0
  echo "error: no held drive into the load"
  quit 1
end
echo "held_up_na = $&held_up_na"
echo "held_down_na = $&held_down_na"
echo "classab_ratio = $&classab_ratio"

* gate drive for about 50 na each way through the load
alter vy dc = 12.5m
op
let drive_up_mv = (v(g) - $gate)*1e3
echo "drive_up_mv = $&drive_up_mv"
alter vy dc = -12.5m
op
let drive_down_mv = (v(g) - $gate)*1e3
echo "drive_down_mv = $&drive_down_mv"
alter vy dc = 0

* alpha, beta and the inverter transconductance at 100 hz, z held
ac lin 1 100 100
let ix = i(vxl)
let alpha = real(v(x))
let beta = real(i(vz)/ix)
let gmx_us = mag(ix/v(g))*1e6
echo "alpha = $&alpha"
echo "beta = $&beta"
echo "gmx_us = $&gmx_us"

* share of the gate swing that reaches the nmos gates, above the dc path's corner
ac lin 1 20k 20k
let gn_coupling = mag(v(xccii.gn)/v(g))
echo "gn_coupling = $&gn_coupling"

* x output impedance, current into x with y held
alter @vy[acmag] = 0
alter @ixinject[acmag] = 1
ac lin 1 100 100
let rx_ohm = real(v(x)/(1 - i(vxl)))
echo "rx_ohm = $&rx_ohm"

* z output impedance, current into z through the divider's resistance
alter @ixinject[acmag] = 0
alter @izinject[acmag] = 1
alter rzs 2.69meg
ac lin 1 100 100
let rz_mohm = real(v(z)/(1 - i(vz)))/1e6
echo "rz_mohm = $&rz_mohm"

* x node capacitance at 20 khz, loop open, miller capacitor included
alter @izinject[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 20k 20k
let cx_pf = imag(-i(vx2))/(2*3.14159265*20e3)*1e12
if cx_pf < 0.1
  echo "error: x capacitance $&cx_pf pF"
  quit 1
end
echo "cx_pf = $&cx_pf"

* common mode at +50 mV: y, the bias's cm and the far end of the load move together
alter @vx2[acmag] = 0
alter @ixinject[acmag] = 0
alter @vy[acmag] = 1
alter rzs 1
alter vy dc = 50m
alter vxl dc = 50m
alter vcm dc = 50m
op
let dvos_cm_uv = (v(x) - v(y) - $offset)*1e6
echo "dvos_cm_uv = $&dvos_cm_uv"
ac lin 1 100 100
let alpha_cm50 = real(v(x) - v(xl))
echo "alpha_cm50 = $&alpha_cm50"
.endc
.end
