busnel psrr bench: differential rejection of ripple on each rail at 50 Hz and 1 kHz, residual 0 and 10 mV
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice

vdd_source vdd 0 dc {vdd} ac 0
vss_source vss 0 dc {vss} ac 0
vbody_p ep 0 dc 0 ac 0.5
vbody_n en 0 dc 0 ac 0.5 180
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1

* quoted, since ngspice reads 1khz as a number
set frequencies = ( 50 1000 )
set labels = ( "50hz" "1khz" )

op
let residual = v(inp) - v(inn)
set residual_before = "$&residual"

* the residual puts the two sides at different operating points, which turns ripple into a
* differential output even on a die with no mismatch
foreach residual_mv 0 10
  set suffix = ""
  if $residual_mv > 0
    alter v.xfix.vresp dc = 0.005
    alter v.xfix.vresn dc = -0.005
    op
    let shift = v(inp) - v(inn) - $residual_before
    if abs(shift - 0.01) > 1m
      echo "error: the residual moved the pins by $&shift V, not 10 mV"
      quit 1
    end
    set suffix = "_10mv"
  end

  * differential gain from the pins
  alter vbody_p acmag = 0.5
  alter vbody_n acmag = 0.5
  set gains = ( )
  foreach frequency $frequencies
    ac lin 1 $frequency $frequency
    let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
    if gain <= 0
      echo "error: no differential gain at $frequency Hz"
      quit 1
    end
    set gains = ( $gains "$&gain" )
  end

  * 1 V of ripple on one rail at a time, the body nodes quiet
  alter vbody_p acmag = 0
  alter vbody_n acmag = 0
  foreach rail vdd vss
    alter {$rail}_source acmag = 1
    set index = 1
    foreach frequency $frequencies
      ac lin 1 $frequency $frequency
      let ripple = mag(v(outp) - v(outn))
      if ripple <= 0
        echo "error: no differential output from ripple on $rail at $frequency Hz"
        quit 1
      end
      let psrr = 20 * log10($gains[$index] / ripple)
      echo "psrr_{$rail}_$labels[$index]{$suffix}_db = $&psrr"
      let next = $index + 1
      set index = "$&next"
    end
    alter {$rail}_source acmag = 0
  end
end
.endc

.end
