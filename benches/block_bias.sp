busnel bias block testbench
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_buffer.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=0.35 vss=-0.35
.param tramp=10u

* supplies and reference
* the rails ramp from 0 v in both transients, and the reference is on from the start
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup sup vdd 10
vsun sun 0 dc {vss} pwl(0 0 {tramp} {vss})
rsun sun vss 10
vib vss vssb 0
iref vdd iref 20n
rref vdd iref 1g
cref vdd iref 1p

* common mode
vcm cmi 0 0
rcm cmi cm 125k
ccm cm 0 30p

xdut iref iref cm vbn vbnc vbp vbpc vbg fd fd vdd vssb busnel_bias

* loads
xlp vdd vbp vdd vdd sg13_lv_pmos w=192u l=4u ng=24
xln vss vbn vss vss sg13_lv_nmos w=30u l=4u ng=3
xlnc1 vss vbnc vss vss sg13_lv_nmos w=15u l=2u ng=2
xlnc2 vss vbnc vss vss sg13_lv_nmos w=15u l=2u ng=2
xlnc3 vss vbnc vss vss sg13_lv_nmos w=15u l=2u ng=2
xlnc4 vss vbnc vss vss sg13_lv_nmos w=15u l=2u ng=2
xlpc1 vdd vbpc vdd vdd sg13_lv_pmos w=60u l=2u ng=6
xlpc2 vdd vbpc vdd vdd sg13_lv_pmos w=60u l=2u ng=6
xlpc3 vdd vbpc vdd vdd sg13_lv_pmos w=60u l=2u ng=6
xlpc4 vdd vbpc vdd vdd sg13_lv_pmos w=60u l=2u ng=6
xlg1 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg2 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg3 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg4 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg5 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg6 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg7 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4
xlg8 cm vbg cm cm sg13_lv_pmos w=40u l=10u ng=4

* cascoded test units
* vbn is set for uncascoded copies near the buffer sink's v_ds. the nmos unit below sits at the
* cascode target instead and carries about 16 % less; no cell cascodes an nmos unit with vbnc.
xtn tn vbn vss vss sg13_lv_nmos w=1u l=4u
xtnc tnd vbnc tn vss sg13_lv_nmos w=2u l=2u
rtn tnd tnm 1k
vtn tnm 0 0
xtp tp vbp vdd vdd sg13_lv_pmos w=4u l=4u
xtpc tpd vbpc tp vdd sg13_lv_pmos w=8u l=2u
rtp tpd tpm 1k
vtp tpm 0 0

* copies in the cells that use the bias
* ota with both inputs on cm and its output held at mid-rail, buffer driven at the level of the
* z divider, and one ccii feed unit with its drain at mid-rail
xota cm cm oout vbp vbnc vbpc vbg vdd vss busnel_ota
vout oout 0 0
vbufd vdd bufd 0
vz zin 0 {(22*vdd+21*vss)/43}
xbuf zin bout vbn bufd vss busnel_buffer
xfeed feedd vbp vdd vdd sg13_lv_pmos w=4u l=4u
vfeed feedd 0 0

.control
set num_threads=1
set numdgt=10

* design currents of the copies, na
set tail_na = 600
set sink_na = 300
set ota_na = 120
set unit_na = 20

* operating point
op
let in_na = -i(vtn)*1e9
let ip_na = i(vtp)*1e9
let vdsn_mv = (v(tn)-v(vss))*1e3
let vdsp_mv = (v(vdd)-v(tp))*1e3
let vfwd_mv = (v(xdut.s)-v(cm))*1e3
let rail = v(sup)
set rail = "$&rail"
let rail90 = 0.9*rail
set rail90 = "$&rail90"
set in_nom = "$&in_na"
set ip_nom = "$&ip_na"
let vbg_nom = v(vbg)
set vbg_nom = "$&vbg_nom"
if in_na <= 0 | ip_na <= 0
  echo "ERROR: no current in the test units"
else
  echo "in_na = $&in_na"
  echo "ip_na = $&ip_na"
  echo "vdsn_mv = $&vdsn_mv"
  echo "vdsp_mv = $&vdsp_mv"
  echo "vfwd_mv = $&vfwd_mv"
end

* v_ds - v_dssat from the model, read by device name, so a drawn bias needs --schematic.
* the triode stacks of the cascode bias are left out; the cascoded units and the ota copies
* show the v_ds that they set.
foreach device xnr xn2 xn3c xn4
  let margin = (@n.xdut.{$device}.nsg13_lv_nmos[vds]-@n.xdut.{$device}.nsg13_lv_nmos[vdss])*1e3
  echo "margin_{$device}_mv = $&margin"
end
foreach device xp2 xp3 xp4c xp5
  let margin = (@n.xdut.{$device}.nsg13_lv_pmos[vds]-@n.xdut.{$device}.nsg13_lv_pmos[vdss])*1e3
  echo "margin_{$device}_mv = $&margin"
end
foreach device xtn xtnc
  let margin = (@n.{$device}.nsg13_lv_nmos[vds]-@n.{$device}.nsg13_lv_nmos[vdss])*1e3
  echo "margin_{$device}_mv = $&margin"
end
foreach device xtp xtpc xfeed
  let margin = (@n.{$device}.nsg13_lv_pmos[vds]-@n.{$device}.nsg13_lv_pmos[vdss])*1e3
  echo "margin_{$device}_mv = $&margin"
end
foreach device xn5 xn6
  let margin = (@n.xota.{$device}.nsg13_lv_nmos[vds]-@n.xota.{$device}.nsg13_lv_nmos[vdss])*1e3
  echo "margin_ota_{$device}_mv = $&margin"
end
foreach device xp0 xp7
  let margin = (@n.xota.{$device}.nsg13_lv_pmos[vds]-@n.xota.{$device}.nsg13_lv_pmos[vdss])*1e3
  echo "margin_ota_{$device}_mv = $&margin"
end
let margin = (@n.xbuf.xsink.nsg13_lv_nmos[vds]-@n.xbuf.xsink.nsg13_lv_nmos[vdss])*1e3
echo "margin_sink_mv = $&margin"

* copy errors against the design currents above
let tail = @n.xota.xp0.nsg13_lv_pmos[ids]*1e9
let ota_n = @n.xota.xn6.nsg13_lv_nmos[ids]*1e9
let ota_p = @n.xota.xp7.nsg13_lv_pmos[ids]*1e9
let sink = i(vbufd)*1e9
let feed = i(vfeed)*1e9
if tail <= 0 | ota_n <= 0 | ota_p <= 0 | sink <= 0 | feed <= 0
  echo "ERROR: a copy carries no current"
  quit 1
end
let copy_errors = vector(5)
let copy_errors[0] = 100*(tail/{$tail_na}-1)
let copy_errors[1] = 100*(sink/{$sink_na}-1)
let copy_errors[2] = 100*(ota_n/{$ota_na}-1)
let copy_errors[3] = 100*(ota_p/{$ota_na}-1)
let copy_errors[4] = 100*(feed/{$unit_na}-1)
set copy_names = ( tail sink ota_n ota_p feed )
let index = 0
foreach name $copy_names
  let error = copy_errors[index]
  echo "{$name}_error_pct = $&error"
  let index = index + 1
end
let worst = 0
let index = 0
while index < length(copy_errors)
  if abs(copy_errors[index]) > abs(worst)
    let worst = copy_errors[index]
  end
  let index = index + 1
end
echo "copy_error_pct = $&worst"

* ota tail and inputs at the top of the common-mode range
alter vcm dc = 0.06
op
foreach device xp0 xp3 xp1
  let margin = (@n.xota.{$device}.nsg13_lv_pmos[vds]-@n.xota.{$device}.nsg13_lv_pmos[vdss])*1e3
  echo "margin_top_ota_{$device}_mv = $&margin"
end
alter vcm dc = 0

* common-mode tracking
dc vcm -0.07 0.07 0.002
let dcm = deriv(v(cm))
let gslope = deriv(v(vbg))/dcm
let sslope = deriv(v(xdut.s))/dcm
let gmin = 0
let gmax = 0
let smin = 0
let smax = 0
meas dc gmin min gslope from=-0.06 to=0.06
meas dc gmax max gslope from=-0.06 to=0.06
meas dc smin min sslope from=-0.06 to=0.06
meas dc smax max sslope from=-0.06 to=0.06
let vbg_slope = gmax
if 1 - gmin > gmax - 1
  let vbg_slope = gmin
end
let s_slope = smax
if 1 - smin > smax - 1
  let s_slope = smin
end
if gmin <= 0 | gmax <= 0 | smin <= 0 | smax <= 0
  echo "ERROR: common-mode sweep measured nothing"
else
  echo "vbg_slope = $&vbg_slope"
  echo "s_slope = $&s_slope"
end

* fast ramp
alter vsup dc = 0
alter vsun dc = 0
tran 1u 2m
let ins = -i(vtn)
let ips = i(vtp)
let in_end = ins[length(ins)-1]
let ip_end = ips[length(ips)-1]
let vbg_end = v(vbg)[length(time)-1]
let err_n = abs(ins/in_end-1)/0.05
let err_p = abs(ips/ip_end-1)/0.05
let err_g = abs(v(vbg)-vbg_end)/5m
let err_np = (err_n+err_p+abs(err_n-err_p))/2
let err = (err_np+err_g+abs(err_np-err_g))/2
let drift_n = abs(in_end*1e9/$in_nom - 1)
let drift_p = abs(ip_end*1e9/$ip_nom - 1)
let drift_g = abs(vbg_end - $vbg_nom)
if drift_n > 0.01 | drift_p > 0.01 | drift_g > 1m
  echo "ERROR: fast ramp ends away from the operating point"
end
let t90 = -1
let tset = -1
let ibias = 1
meas tran t90 when v(vdd)=$rail90 rise=1
meas tran tset when err=1 cross=last
meas tran ibias avg i(vib) from=1.8m to=2m
let ibias_na = -ibias*1e9
let settle_fast_us = (tset-t90)*1e6
if settle_fast_us < 0
  let settle_fast_us = 0
end
if t90 <= 0 | tset <= 0 | ibias >= 0
  echo "ERROR: fast ramp measured nothing"
else
  echo "ibias_na = $&ibias_na"
  echo "settle_fast_us = $&settle_fast_us"
end

* slow ramp
alterparam tramp=10m
reset
alter vsup dc = 0
alter vsun dc = 0
tran 10u 14m
let ins = -i(vtn)
let ips = i(vtp)
let in_end = ins[length(ins)-1]
let ip_end = ips[length(ips)-1]
let vbg_end = v(vbg)[length(time)-1]
let err_n = abs(ins/in_end-1)/0.05
let err_p = abs(ips/ip_end-1)/0.05
let err_g = abs(v(vbg)-vbg_end)/5m
let err_np = (err_n+err_p+abs(err_n-err_p))/2
let err = (err_np+err_g+abs(err_np-err_g))/2
let drift_n = abs(in_end*1e9/$in_nom - 1)
let drift_p = abs(ip_end*1e9/$ip_nom - 1)
let drift_g = abs(vbg_end - $vbg_nom)
if drift_n > 0.01 | drift_p > 0.01 | drift_g > 1m
  echo "ERROR: slow ramp ends away from the operating point"
end
let t90 = -1
let tset = -1
meas tran t90 when v(vdd)=$rail90 rise=1
meas tran tset when err=1 cross=last
let settle_slow_us = (tset-t90)*1e6
if settle_slow_us < 0
  let settle_slow_us = 0
end
if t90 <= 0 | tset <= 0
  echo "ERROR: slow ramp measured nothing"
else
  echo "settle_slow_us = $&settle_slow_us"
end

* supply spread
set inl = ( )
set ipl = ( )
foreach r 0.325 0.35 0.375 0.4
  alter vsup dc = $r
  alter vsun dc = -$r
  op
  let x = -i(vtn)*1e9
  let y = i(vtp)*1e9
  set inl = ( $inl $&x )
  set ipl = ( $ipl $&y )
end
compose ins values $inl
compose ips values $ipl
let in_spread_pct = 100*(vecmax(ins)-vecmin(ins))/$in_nom
let ip_spread_pct = 100*(vecmax(ips)-vecmin(ips))/$ip_nom
if length(ins) <> 4 | length(ips) <> 4
  echo "ERROR: supply spread measured nothing"
else
  echo "in_spread_pct = $&in_spread_pct"
  echo "ip_spread_pct = $&ip_spread_pct"
end

.endc
.end
