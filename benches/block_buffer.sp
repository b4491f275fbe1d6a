busnel_buffer block bench

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include $ROOT/cells/busnel_buffer.spice
.param vdd=0.35 vss=-0.35
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 {vss}

* bias reference
* fed from its own source so that i(vdd) carries the block alone
vref vref 0 {vdd}
iref vref vbn dc 20n
rref vref vbn 1g
cref vref vbn 1p
xunit vbn vbn vss vss sg13_lv_nmos w=1u l=4u

* z node drive
vin drive 0 dc 0 ac 1 pwl(0 0 100u 0 101u -0.14 200u -0.14 201u 0.2 300u 0.2 301u -0.1 400u -0.1 401u 0.2)
rin drive in 2.5meg

xdut in out vbn vdd vss busnel_buffer
cload out 0 10p

* isolation junction of the follower's p-well, placed in busnel_ia as on each output
xisol out vdd vss isolbox l=43.3u w=14.6u

.control
set num_threads=1

* gain at the bottom of the range
alter vin dc = -0.12
op
if abs(v(in) + 0.12) > 1m
  echo "Error: the input missed its bias of -0.12 V"
end
ac dec 20 10 10meg
let mag_lo = abs(v(out)/v(in))
meas ac gain_lo_at find mag_lo at=100
let gain_lo = gain_lo_at
echo "gain_lo = $&gain_lo"

* gain at the top of the range
alter vin dc = 0.21
op
if abs(v(in) - 0.21) > 1m
  echo "Error: the input missed its bias of 0.21 V"
end
ac dec 20 10 10meg
let mag_hi = abs(v(out)/v(in))
meas ac gain_hi_at find mag_hi at=100
let gain_hi = gain_hi_at
echo "gain_hi = $&gain_hi"

* gain, bandwidth and input capacitance at mid range
alter vin dc = 0
op
if abs(v(in)) > 1m
  echo "Error: the input missed its bias of 0 V"
end
ac dec 20 10 10meg
let mag = abs(v(out)/v(in))
let cin_f = imag(-i(vin)/v(in))/(2*pi*frequency)
meas ac gain_at find mag at=100
let corner_mag = gain_at/sqrt(2)
meas ac bw_at when mag=$&corner_mag fall=1
meas ac cin_at find cin_f at=100k
let gain = gain_at
let bw_khz = bw_at/1k
let cin_ff = cin_at/1f
echo "gain = $&gain"
echo "bw_khz = $&bw_khz"
echo "cin_ff = $&cin_ff"

* z impedance drive
tran 50n 500u
let sink_drop = v(out) - v(vss)
meas tran in_idle avg v(in) from=60u to=100u
meas tran out_idle avg v(out) from=60u to=100u
meas tran supply_idle avg i(vdd) from=60u to=100u
meas tran out_bottom avg v(out) from=180u to=200u
meas tran sink_bottom avg sink_drop from=180u to=200u
meas tran rz_top avg v(out) from=280u to=300u
meas tran rz_low avg v(out) from=380u to=400u
let rz_step = rz_top - rz_low
let rz_fall10 = rz_top - 0.1*rz_step
let rz_fall90 = rz_top - 0.9*rz_step
let rz_rise10 = rz_low + 0.1*rz_step
let rz_rise90 = rz_low + 0.9*rz_step
meas tran rz_tf10 when v(out)=$&rz_fall10 fall=1 from=300u to=400u
meas tran rz_tf90 when v(out)=$&rz_fall90 fall=1 from=300u to=400u
meas tran rz_tr10 when v(out)=$&rz_rise10 rise=1 from=400u to=500u
meas tran rz_tr90 when v(out)=$&rz_rise90 rise=1 from=400u to=500u
let vgs_mv = (in_idle - out_idle)/1m
let iq_na = -supply_idle/1n
let out_min_v = out_bottom
let sink_vds_mv = sink_bottom/1m
let fall_rz_vpms = 0.8*rz_step/(rz_tf90 - rz_tf10)/1k
let rise_rz_vpms = 0.8*rz_step/(rz_tr90 - rz_tr10)/1k
echo "vgs_mv = $&vgs_mv"
echo "iq_na = $&iq_na"
echo "out_min_v = $&out_min_v"
echo "sink_vds_mv = $&sink_vds_mv"
echo "fall_rz_vpms = $&fall_rz_vpms"
echo "rise_rz_vpms = $&rise_rz_vpms"

* stiff drive
alter rin resistance = 10k
tran 50n 500u
meas tran st_top avg v(out) from=280u to=300u
meas tran st_low avg v(out) from=380u to=400u
let st_step = st_top - st_low
let st_fall10 = st_top - 0.1*st_step
let st_fall90 = st_top - 0.9*st_step
let st_rise10 = st_low + 0.1*st_step
let st_rise90 = st_low + 0.9*st_step
meas tran st_tf10 when v(out)=$&st_fall10 fall=1 from=300u to=400u
meas tran st_tf90 when v(out)=$&st_fall90 fall=1 from=300u to=400u
meas tran st_tr10 when v(out)=$&st_rise10 rise=1 from=400u to=500u
meas tran st_tr90 when v(out)=$&st_rise90 rise=1 from=400u to=500u
let fall_vpms = 0.8*st_step/(st_tf90 - st_tf10)/1k
let rise_vpms = 0.8*st_step/(st_tr90 - st_tr10)/1k
echo "fall_vpms = $&fall_vpms"
echo "rise_vpms = $&rise_vpms"
.endc
.end
