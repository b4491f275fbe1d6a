busnel thd bench: distortion at 15 mV peak differential, 100 Hz
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vbody_p ep 0 dc 0 sin(0 7.5m 100)
vbody_n en 0 dc 0 sin(0 -7.5m 100)
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=10m
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fundamental 100" > thd.cfg
echo "settle 0.02" >> thd.cfg

tran 10u 120m 0 10u
wrdata thd.txt v(outp) v(outn)
.endc

.end
