busnel out_range bench: swing of each output at 1 % thd, 100 Hz, residual 10 mV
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
vbody_p ep 0 dc 0 sin(0 1m 100 10m)
vbody_n en 0 dc 0 sin(0 -1m 100 10m)
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=10m
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential peak at the body, in V
set first = 0.002
set step = 0.002
set count = 30

* the outputs rest for 10 ms before the sine starts, and thd takes the last three periods
echo "fundamental 100" > swing.cfg
echo "settle 0.03" >> swing.cfg
echo "rest 0.005 0.01" >> swing.cfg
echo "thd -40" >> swing.cfg

set index = 0
while $index < $count
  let amplitude = $first + $index * $step
  let half = amplitude / 2
  let minus_half = -half
  alter @vbody_p[sin] = [ 0 $&half 100 10m ]
  alter @vbody_n[sin] = [ 0 $&minus_half 100 10m ]
  echo "step $index $&amplitude" >> swing.cfg
  tran 10u 60m 0 10u
  wrdata swing_{$index}.txt v(inp) v(inn) v(outp) v(outn)
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
