busnel startup bench: settling after a 10 us and a 10 ms supply ramp
.control
* bias nets, each against the node it follows, written without spaces. the ports of
* x1.xia.xbias carry the names of the nets in x1.xia, so x1.xia.vbn, not x1.xia.xbias.vbn.
* 1.5 mv on a current-source gate is about 5 % of its current in weak inversion.
set source_signals = ( v(x1.xia.vbn)-v(vss) v(vdd)-v(x1.xia.vbp) v(x1.xia.vbg)-v(x1.xia.cm) )
set source_band = 0.0015
set cascode_signals = ( v(x1.xia.vbnc)-v(vss) v(vdd)-v(x1.xia.vbpc) )
set cascode_band = 0.003

* z and x in place of the inverters' quasi-floating nmos gates, which the drawn core hides.
* 1.5 mv on x puts 6 na into half of r_g, about 5 % of the inverters' rest current, and clears
* the 0.8 mv by which z follows the rails over the last tenth of the slow ramp at tt. the gates
* themselves are not seen: the x loop holds x and the z inverter copies its current, so z was
* 0.2 mv from rest at tt when gn - gb came within 1.5 mv.
set node_signals = ( v(x1.xia.z1) v(x1.xia.z2) v(x1.x1) v(x1.x2) )
set node_band = 0.0015
set output_band = 0.005

set num_threads=1
set wr_singlescale
set wr_vecnames
echo "case ramp_10us" > settle.cfg
echo "case ramp_10ms" >> settle.cfg
echo "band v(outp) abs $output_band" >> settle.cfg
echo "band v(outn) abs $output_band" >> settle.cfg
foreach signal $source_signals
  echo "band $signal abs $source_band" >> settle.cfg
end
foreach signal $cascode_signals
  echo "band $signal abs $cascode_band" >> settle.cfg
end
foreach signal $node_signals
  echo "band $signal abs $node_band" >> settle.cfg
end

tran 0.2u 3m 0 1u
wrdata settle_ramp_10us.txt v(vdd) v(vss) v(outp) v(outn) $source_signals $cascode_signals $node_signals

alterparam ramp=10m
reset
tran 2u 13m 0 10u
wrdata settle_ramp_10ms.txt v(vdd) v(vss) v(outp) v(outn) $source_signals $cascode_signals $node_signals
.endc

.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice

.param ramp=10u
vdd_source vdd 0 pwl(0 0 {ramp} {vdd})
vss_source vss 0 pwl(0 0 {ramp} {vss})
vbody_p ep 0 dc 0
vbody_n en 0 dc 0
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.end
