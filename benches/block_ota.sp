busnel ota block bench: transconductance, output resistance and range, load capacitance, quiescent current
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

* balanced copy, x loop closed at dc only, gives the operating point
xota1 fb1 0 g1 vbp vbnc vbpc vbg vdd vss busnel_ota
xccii1 g1 x1 z1 vbp vdd vss busnel_ccii
rx1 x1 0 250k
rz1 z1 zth 2.69meg
vzth zth 0 dc 8m
lfb1 x1 fb1 1g

* test copy, output held at that operating point, own supply for its current
xota2 fb2 0 g2 vbp vbnc vbpc vbg vdd2 vss busnel_ota
vsupply2 vdd vdd2 dc 0
vfb2 fb2 0 dc 0
vhold g2 0 dc 0

* load copy, inverter gates and miller capacitor with x held
xccii3 g3 x3 z3 vbp vdd vss busnel_ccii
vx3 x3 0 dc 0
rz3 z3 zth 2.69meg
vg3 g3 0 dc 0 ac 1

.control
set num_threads=1

* values carried across analyses as variables, since each analysis starts a new plot
op
let gate = v(g1)
let balance = v(fb1)
set gate = "$&gate"
set balance = "$&balance"
alter vhold dc = $gate
alter vfb2 dc = $balance
alter vg3 dc = $gate

* quiescent current
op
let iq_na = i(vsupply2)*1e9
echo "iq_na = $&iq_na"

* transconductance, current out of the output for a rise of the feedback input
let first = $balance - 2e-3
let last = $balance + 2e-3
dc vfb2 $&first $&last 0.2e-3
let slope = deriv(i(vhold))
let gm_us = slope[10]*1e6
if gm_us < 0.01
  echo "error: no transconductance, $&gm_us uS"
  quit 1
end
echo "gm_us = $&gm_us"
set gm_us = "$&gm_us"

* output resistance and range with the input balanced
alter vfb2 dc = $balance
dc vhold -0.3 0.3 2e-3
let conductance = -deriv(i(vhold))
let sweep = v(g2)
let index = 0
while sweep[index] < $gate
  let index = index + 1
end
let rout_mohm = 1/conductance[index]/1e6
if rout_mohm < 1
  echo "error: output resistance $&rout_mohm Mohm"
  quit 1
end
echo "rout_mohm = $&rout_mohm"
let gain_db = db($gm_us*rout_mohm)
echo "gain_db = $&gain_db"
let limit = 10*conductance[index]
let lo = index
while (lo > 0) & (conductance[lo] < limit)
  let lo = lo - 1
end
let hi = index
while (hi < 300) & (conductance[hi] < limit)
  let hi = hi + 1
end
if (lo = 0) | (hi = 300)
  echo "error: an edge of the output range was not found"
  quit 1
end
let out_lo_v = sweep[lo]
let out_hi_v = sweep[hi]
echo "out_lo_v = $&out_lo_v"
echo "out_hi_v = $&out_hi_v"

* largest output currents, input 50 mV off balance either way
alter vhold dc = $gate
let first = $balance - 50e-3
let last = $balance + 50e-3
dc vfb2 $&first $&last 50e-3
let iout = i(vhold)
let isource_na = iout[2]*1e9
let isink_na = -iout[0]*1e9
if (isource_na < 1) | (isink_na < 1)
  echo "error: output currents $&isource_na nA and $&isink_na nA"
  quit 1
end
echo "isource_na = $&isource_na"
echo "isink_na = $&isink_na"

* load capacitance at the output, inverter gates and miller capacitor to a held x
ac lin 1 1k 1k
let cload_pf = imag(-i(vg3))/(2*3.14159265*1e3)*1e12
if cload_pf < 0.1
  echo "error: load capacitance $&cload_pf pF"
  quit 1
end
echo "cload_pf = $&cload_pf"
.endc
.end
