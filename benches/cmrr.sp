busnel cmrr bench: common-mode rejection at 50 Hz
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

* differential, 1 V between the body nodes
ac lin 1 50 50
let gain = mag(v(outp) - v(outn))
set differential_gain = "$&gain"

* common mode, 1 V on both body nodes
alter vbody_p acmag = 1
alter vbody_n acmag = 1
alter vbody_n acphase = 0
ac lin 1 50 50
let common_gain = mag(v(outp) - v(outn))
if common_gain > 0 and $differential_gain > 0
  let cmrr_db = 20 * log10($differential_gain / common_gain)
  echo "cmrr_db = $&cmrr_db"
else
  echo "error: no common-mode gain at 50 Hz"
  quit 1
end
.endc

.end
