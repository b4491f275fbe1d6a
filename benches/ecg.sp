busnel ecg bench: four-beat record with 50 Hz common-mode interference
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/ecg_record.inc

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vinterference c 0 dc 0 sin(0 50m 50)
xecg ep en c ecg_record
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=10m
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "settle 0.05" > error.cfg

tran 50u 3.6 0 50u
wrdata error.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
