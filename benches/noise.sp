busnel noise bench: input-referred noise from 0.5 Hz to 150 Hz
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
vdiff drive 0 dc 0 ac 1
ebody_p ep 0 drive 0 0.5
ebody_n en 0 drive 0 -0.5
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
x1 inp inn outp outn iref 0 vdd vss busnel

.control
set num_threads=1

* keep the default sparse solver, klu gives wrong .noise results
* a decade sweep from 0.5 hz stops at 144 hz, so it starts at 0.4967 hz, whose 124th point is 150 hz
noise v(outp,outn) vdiff dec 50 0.4967 150 1

* density for the datasheet. the spectrum stays in plot noise1, and the current plot
* (noise2, the totals) is left as it is for the listing and the figure below.
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt noise1.inoise_spectrum

* device listing and block groups for make noise-shares. the groups are paths of the schematic,
* which a flat extracted core does not keep, so this bench's own figure is the total alone.
print all > noise.txt
echo "group ccii .xccii." > noise_shares.cfg
echo "group ota .xota." >> noise_shares.cfg

let noise_uvrms = inoise_total * 1e6
if noise_uvrms > 0
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "error: no input-referred noise total"
  quit 1
end
.endc

.end
