busnel bias block testbench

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

xdut iref cm vbn vbnc vbp vbpc vbg fd fd vdd vssb busnel_bias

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

* test units
xtn tn vbn vss vss sg13_lv_nmos w=1u l=4u
xtnc tnd vbnc tn vss sg13_lv_nmos w=2u l=2u
rtn tnd tnm 1k
vtn tnm 0 0
xtp tp vbp vdd vdd sg13_lv_pmos w=4u l=4u
xtpc tpd vbpc tp vdd sg13_lv_pmos w=8u l=2u
rtp tpd tpm 1k
vtp tpm 0 0

.control
set num_threads=1
set numdgt=10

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
