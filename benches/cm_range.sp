busnel cm_range bench: input common-mode range and largest residual for the gain row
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

* each op starts from scratch, and near the ends of the range a plain newton iteration wanders
* off and fails at scattered steps (slow_cold near +150 mv, fast_hot below -250 mv). optran
* skips it for gmin stepping, which converged at every step tried there with 500 iterations a
* step, and cuts the transient op that ngspice falls back on to 10 ns, so that a step that still
* fails ends the run with an error instead of running on for many minutes.
option itl1=500
optran 0 1 1 1n 10n 0

* the gain row's limits, and each sweep's step in V and largest count
set band_low = 19.5
set band_high = 20.5
set cm_step = 0.002
set cm_count = 200
set residual_step = 0.001
set residual_count = 150

echo "band $band_low $band_high" > range.cfg
echo "case cm" >> range.cfg
echo "case residual" >> range.cfg
echo "symmetric residual" >> range.cfg

* common mode
* the coupling capacitors block every dc level at the body, so the pins take theirs from the
* 20 mohm returns. the returns' reference is moved, as an integrator biasing them from its own
* reference would. each sweep runs out from 0 V and stops at its first step outside the band.
foreach sign 1 -1
  set direction = up
  if $sign < 0
    set direction = down
  end
  echo "step level gain_db" > range_cm_{$direction}.txt
  set index = 0
  set inside = 1
  while $inside > 0 & $index < $cm_count
    let level = $sign * $index * $cm_step
    set level = "$&level"
    alter v.xfix.vresp dc = $level
    alter v.xfix.vresn dc = $level
    op
    let pins = (v(inp) + v(inn)) / 2
    if abs(pins - $level) > 0.02
      echo "error: the pins sit at $&pins V with the returns at $level V"
      quit 1
    end
    set pins = "$&pins"
    ac lin 1 100 100
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    echo "$index $pins $&gain_db" >> range_cm_{$direction}.txt
    if gain_db < $band_low | gain_db > $band_high
      set inside = 0
    end
    let next = $index + 1
    set index = "$&next"
  end
end

* residual, split between the two returns about 0 V
foreach sign 1 -1
  set direction = up
  if $sign < 0
    set direction = down
  end
  echo "step level gain_db" > range_residual_{$direction}.txt
  set index = 0
  set inside = 1
  while $inside > 0 & $index < $residual_count
    let level = $sign * $index * $residual_step
    let half = level / 2
    let minus_half = -half
    set level = "$&level"
    alter v.xfix.vresp dc = $&half
    alter v.xfix.vresn dc = $&minus_half
    op
    let pins = v(inp) - v(inn)
    if abs(pins - $level) > 0.02
      echo "error: the pins sit $&pins V apart with the returns $level V apart"
      quit 1
    end
    set pins = "$&pins"
    ac lin 1 100 100
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    echo "$index $pins $&gain_db" >> range_residual_{$direction}.txt
    if gain_db < $band_low | gain_db > $band_high
      set inside = 0
    end
    let next = $index + 1
    set index = "$&next"
  end
end
.endc

.end
