busnel beat bench: one beat with 50 Hz interference and a common-mode step
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/ecg_beat.inc

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}

* 20 mV common-mode step after the r wave (0.35 s), and back
vstep step 0 pwl(0 0 0.5 0 0.50001 20m 0.7 20m 0.70001 0)
vinterference c step dc 0 sin(0 50m 50)
xecg ep en c ecg_beat
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=10m
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "settle 0.05" > error.cfg

tran 20u 0.9 0 20u
wrdata error.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
