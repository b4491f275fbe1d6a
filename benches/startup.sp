busnel startup bench: settling after a 10 us and a 10 ms supply ramp
.control
* bias nets, each against the node it follows, written without spaces; the ports of x1.xbias
* carry the names of the nets in x1, so x1.vbn, not x1.xbias.vbn
* 1.5 mv on a current-source gate is about 5 % of its current in weak inversion
set source_signals = ( v(x1.vbn)-v(vss) v(vdd)-v(x1.vbp) v(x1.vbg)-v(x1.cm) v(x1.xcore.xcfoa1.xccii.gn)-v(x1.xcore.xcfoa1.xccii.gb) v(x1.xcore.xcfoa2.xccii.gn)-v(x1.xcore.xcfoa2.xccii.gb) )
set source_band = 0.0015
set cascode_signals = ( v(x1.vbnc)-v(vss) v(vdd)-v(x1.vbpc) )
set cascode_band = 0.003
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

tran 0.2u 3m 0 1u
wrdata settle_ramp_10us.txt v(vdd) v(vss) v(outp) v(outn) $source_signals $cascode_signals

alterparam ramp=10m
reset
tran 2u 13m 0 10u
wrdata settle_ramp_10ms.txt v(vdd) v(vss) v(outp) v(outn) $source_signals $cascode_signals
.endc

.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/benches/fixture.spice

.param ramp=10u
vdd_source vdd 0 pwl(0 0 {ramp} {vdd})
vss_source vss 0 pwl(0 0 {ramp} {vss})
vbody_p ep 0 dc 0
vbody_n en 0 dc 0
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel_ia

.end
