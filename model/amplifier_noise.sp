busnel model comparison: the whole amplifier's input-referred noise with the core extracted
.include header.spice
.include netlist.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/cells/busnel.spice
.include $ROOT/benches/fixture.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vdiff drive 0 dc 0 ac 1
ebody_p ep 0 drive 0 0.5
ebody_n en 0 drive 0 -0.5
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep the default sparse solver, klu gives wrong .noise results
* a decade sweep from 0.5 hz stops at 144 hz, so it starts at 0.4967 hz, whose 124th point is 150 hz
noise v(outp,outn) vdiff dec 50 0.4967 150 1
setplot noise1
wrdata amplifier_noise.txt inoise_spectrum
setplot noise2
let noise_uvrms = inoise_total*1e6
if noise_uvrms > 0
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "error: no input-referred noise"
  quit 1
end
.endc
.end
