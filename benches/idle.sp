busnel idle bench: supply current of each block at rest, beside the whole amplifier's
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

* whole amplifier, core as signoff supplies it
vbody_p ep 0 dc 0
vbody_n en 0 dc 0
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0
vtotal vdd vdd_total dc 0
x1 inp inn outp outn iref 0 vdd_total vss busnel

* split amplifier
* busnel_ia and busnel_cfoa written out with a supply branch for each block. the core's blocks
* are schematic here, since a drawn core has one vdd for all of them.
vsplit_body_p sep 0 dc 0
vsplit_body_n sen 0 dc 0
xsplit_fix sep sen sinp sinn siref soutp soutn vdd_reference 0 busnel_fixture residual=0
vreference vdd vdd_reference dc 0
vbias vdd vdd_bias dc 0
vota1 vdd vdd_ota1 dc 0
vota2 vdd vdd_ota2 dc 0
vccii1 vdd vdd_ccii1 dc 0
vccii2 vdd vdd_ccii2 dc 0
vbuffer1 vdd vdd_buffer1 dc 0
vbuffer2 vdd vdd_buffer2 dc 0
vdividers vdd vdd_dividers dc 0

xbias siref siref cm vbn vbnc vbp vbpc vbg fd fd vdd_bias vss busnel_bias
xota1 x1 sinp g1 vbp vbnc vbpc vbg vdd_ota1 vss busnel_ota
xccii1 g1 x1 z1 vbp vdd_ccii1 vss busnel_ccii
xbuffer1 z1 soutp vbn vdd_buffer1 vss busnel_buffer
xota2 x2 sinn g2 vbp vbnc vbpc vbg vdd_ota2 vss busnel_ota
xccii2 g2 x2 z2 vbp vdd_ccii2 vss busnel_ccii
xbuffer2 z2 soutn vbn vdd_buffer2 vss busnel_buffer

xrg1 x1 cm vss rhigh w=0.5u l=77u
xrg2 cm x2 vss rhigh w=0.5u l=77u
xrc1 cm cmr vss rhigh w=0.5u l=77u
xrc2 cm cmr vss rhigh w=0.5u l=77u
xcm1 cmr 0 cap_cmim w=71u l=71u
xcm2 cmr 0 cap_cmim w=71u l=71u
xcm3 cmr 0 cap_cmim w=71u l=71u
xcm4 cmr 0 cap_cmim w=71u l=71u
xrt1 z1 vdd_dividers vss rhigh w=0.5u l=77u b=20
xrb1 z1 vss vss rhigh w=0.5u l=77u b=21
xrt2 z2 vdd_dividers vss rhigh w=0.5u l=77u b=20
xrb2 z2 vss vss rhigh w=0.5u l=77u b=21
xcw1 x1 vss cparasitic c=20f
xcw2 x2 vss cparasitic c=20f
xcw3 z1 vss cparasitic c=20f
xcw4 z2 vss cparasitic c=20f
xcw5 cm vss cparasitic c=20f
xwy1 sinp vss ddnwpsub ab=1192p pb=230u
xwy2 sinn vss ddnwpsub ab=1192p pb=230u
xwx1 x1 vss ddnwpsub ab=1192p pb=230u
xwx2 x2 vss ddnwpsub ab=1192p pb=230u
* each follower's isolated p-well returns its leakage to vdd, so it is counted with its buffer
xisol1 soutp vdd_buffer1 vss isolbox l=43.3u w=14.6u
xisol2 soutn vdd_buffer2 vss isolbox l=43.3u w=14.6u

.control
set num_threads=1

* keep 10 ms to 20 ms only, and average with integ, which prints nothing
tran 10u 20m 10m 100u
let last = length(time) - 1
let span = time[last] - time[0]
set branches = ( total reference bias ota1 ota2 ccii1 ccii2 buffer1 buffer2 dividers )
foreach branch $branches
  let current = integ(i(v{$branch}))[last] / span * 1e9
  if current <= 0
    echo "error: no current at rest in the $branch branch"
    quit 1
  end
  echo "idle_{$branch}_na = $&current"
end

* the split copy must draw what the whole amplifier draws, or it no longer matches the cells
let split = (integ(i(vbias)) + integ(i(vota1)) + integ(i(vota2)) + integ(i(vccii1)) + integ(i(vccii2)) + integ(i(vbuffer1)) + integ(i(vbuffer2)) + integ(i(vdividers)))[last] / span * 1e9
let total = integ(i(vtotal))[last] / span * 1e9
let split_error_pct = 100 * (split / total - 1)
echo "idle_split_na = $&split"
echo "idle_split_error_pct = $&split_error_pct"
if abs(split_error_pct) > 2
  echo "error: the split blocks draw $&split nA against $&total nA for the whole amplifier"
  quit 1
end
.endc

.end
