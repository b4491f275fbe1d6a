busnel offset bench: output offset referred to the input, residual 0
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
vbody_p ep 0 dc 0
vbody_n en 0 dc 0
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1

* keep 10 ms to 20 ms only, and average with integ, which prints nothing
tran 10u 20m 10m 100u
let output = v(outp) - v(outn)
let last = length(time) - 1
let average = integ(output)[last] / (time[last] - time[0])
if abs(average) < 0.7
  let offset_mv = average / 10 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "error: no output offset"
  quit 1
end
.endc

.end
