busnel model block: ota transconductance, mirror pole, output and input admittance
.include header.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/model/operating_point.spice

* ota under test, inputs and output held at the operating point
xota xs y g hbp hbnc hbpc hbg vdd_ota vss busnel_ota
vsupply vdd vdd_ota dc 0
vxs xs 0 dc 0 ac 0
vy y 0 dc 0 ac 0
vg g 0 dc 0 ac 0
.include wiring_ota.spice

.control
set num_threads=1

* operating point of the balanced half
op
let gate = v(g_op)
let balance = v(fb_op)
let held_vbnc = v(vbnc)
let held_vbp = v(vbp)
let held_vbpc = v(vbpc)
let held_vbg = v(vbg)
set gate = "$&gate"
set balance = "$&balance"
set held_vbnc = "$&held_vbnc"
set held_vbp = "$&held_vbp"
set held_vbpc = "$&held_vbpc"
set held_vbg = "$&held_vbg"
alter vhold_vbnc dc = $held_vbnc
alter vhold_vbp dc = $held_vbp
alter vhold_vbpc dc = $held_vbpc
alter vhold_vbg dc = $held_vbg
alter vg dc = $gate
alter vxs dc = $balance

* supply current
op
let ota_iq_na = i(vsupply)*1e9
if abs(i(vg)) > 1n
  echo "error: the held ota carries $&i(vg) A at its output"
  quit 1
end
echo "ota_iq_na = $&ota_iq_na"

* transconductance from xs, and the mirror pole from its phase at 50 khz
* each analysis opens a new plot, so figures are carried as strings
alter @vxs[acmag] = 1
ac lin 1 100 100
let value = real(i(vg))*1e6
set gm_us = "$&value"
let value = imag(-i(vxs))/(2*pi*100)*1e15
set cin_ff = "$&value"
let value = real(-i(vxs))*1e9
set gin_ns = "$&value"
ac lin 1 50k 50k
let phase = cph(i(vg))
if phase > -0.001
  echo "error: no mirror pole in the ota's phase"
  quit 1
end
let value = 50/tan(-phase)
set mirror_pole_khz = "$&value"

* the y input alone, which reaches the output without the pmos mirror
alter @vxs[acmag] = 0
alter @vy[acmag] = 1
ac lin 1 100 100
let value = -real(i(vg))*1e6
set gm_y_us = "$&value"

* output admittance
alter @vy[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 100 100
let value = real(-i(vg))*1e9
set go_ns = "$&value"
ac lin 1 50k 50k
let value = imag(-i(vg))/(2*pi*50k)*1e15
set co_ff = "$&value"

if $gm_us < 0.05 | $go_ns <= 0 | $co_ff <= 0
  echo "error: ota parameters out of reach, gm $gm_us uS, go $go_ns nS"
  quit 1
end
echo "gm_us = $gm_us"
echo "gm_y_us = $gm_y_us"
echo "mirror_pole_khz = $mirror_pole_khz"
echo "go_ns = $go_ns"
echo "co_ff = $co_ff"
echo "cin_ff = $cin_ff"
echo "gin_ns = $gin_ns"
.endc
.end
