busnel model block: buffer gain, pole into the load, input capacitance
.include header.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/model/operating_point.spice

* buffer under test, input held at the z level, 10 pF and the isolated well on its output
xbuf z w hbn vdd_buffer vss busnel_buffer
vsupply vdd vdd_buffer dc 0
vz z 0 dc 0 ac 0
cload w 0 10p
xisol w vdd vss isolbox l=43.3u w=14.6u

.control
set num_threads=1

* operating point of the balanced half
op
let zlevel = v(z_op)
let held_vbn = v(vbn)
set zlevel = "$&zlevel"
set held_vbn = "$&held_vbn"
alter vhold_vbn dc = $held_vbn
alter vz dc = $zlevel

* supply current
op
let buffer_iq_na = i(vsupply)*1e9
echo "buffer_iq_na = $&buffer_iq_na"

* gain, pole and input capacitance
alter @vz[acmag] = 1
ac lin 1 100 100
let abuf = real(v(w))
set abuf = "$&abuf"
ac lin 1 50k 50k
let phase = cph(v(w))
let cin_ff = imag(-i(vz))/(2*pi*50k)*1e15
let abuf = $abuf
if abuf < 0.5 | phase > -0.001
  echo "error: buffer gain $&abuf"
  quit 1
end
let pole_khz = 50/tan(-phase)
echo "abuf = $&abuf"
echo "pole_khz = $&pole_khz"
echo "cin_ff = $&cin_ff"
.endc
.end
