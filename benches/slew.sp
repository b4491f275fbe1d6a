busnel slew bench: 50 mV differential steps at the pins, residual 10 mV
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

* the pins start at +10 mV from the residual: -35 mV on the body brings them
* to -25 mV, and the coupling holds that for seconds
vbody_p ep 0 pwl(0 0 100u 0 101u -17.5m 2m -17.5m 2.001m 7.5m 4m 7.5m 4.001m -17.5m)
vbody_n en 0 pwl(0 0 100u 0 101u 17.5m 2m 17.5m 2.001m -7.5m 4m -7.5m 4.001m 17.5m)
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=10m
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "rise 1.99e-3 3.9e-3" > slew.cfg
echo "fall 3.99e-3 5.9e-3" >> slew.cfg

tran 1u 6m 0 1u
wrdata slew.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
