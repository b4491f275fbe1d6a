busnel recovery bench: 100 mV differential electrode step, residual 0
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

* the body sources are in series with the fixture's half-cell sources, so a step here is a step
* of the half-cell dc, +50 mV on one electrode and -50 mV on the other
vbody_p ep 0 pwl(0 0 50m 0 50.01m 50m)
vbody_n en 0 pwl(0 0 50m 0 50.01m -50m)
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "step 0.05" > recovery.cfg
echo "rest 0.02 0.05" >> recovery.cfg
echo "size 0.1" >> recovery.cfg
echo "gain 10" >> recovery.cfg
echo "band 0.01" >> recovery.cfg

* the coupling's time constant is about 2 s, and 1 % of the step takes ln(100) of them
tran 100u 11.5 0 1m
wrdata recovery.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
