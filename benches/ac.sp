busnel ac bench: differential gain and bandwidth at residual 0 and 10 mV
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
vbody_p ep 0 dc 0 ac 0.5
vbody_n en 0 dc 0 ac 0.5 180
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "case residual_0mv" > bandwidth.cfg
echo "case residual_10mv" >> bandwidth.cfg

op
let residual = v(inp) - v(inn)
set residual_before = "$&residual"
ac dec 20 1 10meg
wrdata bandwidth_residual_0mv.txt v(inp) v(inn) v(outp) v(outn)

* residual 10 mV
alter v.xfix.vresp dc = 0.005
alter v.xfix.vresn dc = -0.005
op
let shift = v(inp) - v(inn) - $residual_before
if abs(shift - 0.01) > 1m
  echo "error: the residual moved the pins by $&shift V, not 10 mV"
  quit 1
end
ac dec 20 1 10meg
wrdata bandwidth_residual_10mv.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
