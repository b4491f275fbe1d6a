busnel model comparison: common-mode rejection at 50 Hz, each side's nodes
.include header.spice
.include netlist.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vbody_p ep 0 dc 0 ac 0.5
vbody_n en 0 dc 0 ac 0.5 180
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential, then common mode
ac lin 1 50 50
wrdata cmrr_differential.txt v(inp) v(inn) v(x1.x1) v(x1.x2) v(x1.xia.cm) v(outp) v(outn)
alter vbody_n acphase = 0
ac lin 1 50 50
wrdata cmrr_common.txt v(inp) v(inn) v(x1.x1) v(x1.x2) v(x1.xia.cm) v(outp) v(outn)
.endc
.end
