.subckt busnel_ia inp inn outp outn iref ri gnd vdd vss x1 xs1 x2 xs2 fd fg

* the x loops, the replica sink loop and the reference loop are joined in busnel, so the loop
* bench can open them here, outside the drawn core
xbias iref ri cm vbn vbnc vbp vbpc vbg fd fg vdd vss busnel_bias
xcore inp inn x1 xs1 x2 xs2 z1 z2 outp outn vbn vbnc vbp vbpc vbg vdd vss busnel_core

* gain resistor in two halves, midpoint on cm
xrg1 x1 cm vss rhigh w=0.5u l=77u $ unit of about 250 kohm
xrg2 cm x2 vss rhigh w=0.5u l=77u

* common-mode return of the midpoint
xrc1 cm cmr vss rhigh w=0.5u l=77u $ two units in parallel, a quarter of r_g
xrc2 cm cmr vss rhigh w=0.5u l=77u
xcm1 cmr gnd cap_cmim w=71u l=71u $ four of these make 30 pf
xcm2 cmr gnd cap_cmim w=71u l=71u
xcm3 cmr gnd cap_cmim w=71u l=71u
xcm4 cmr gnd cap_cmim w=71u l=71u

* z loads, a divider to each rail per side
* each pair is 10.7 units to 8 mv, the middle of the inverters' compliance at 70 c and +-0.325 v,
* and the gain holds 20 db with the buffer's 0.95
* a shared reference would move both z nodes with their summed offset current
xrt1 z1 vdd vss rhigh w=0.5u l=77u b=20 $ 21 segments
xrb1 z1 vss vss rhigh w=0.5u l=77u b=21 $ 22 segments
xrt2 z2 vdd vss rhigh w=0.5u l=77u b=20
xrb2 z2 vss vss rhigh w=0.5u l=77u b=21

* wire load estimates
xcw1 x1 vss cparasitic c=20f
xcw2 x2 vss cparasitic c=20f
xcw3 z1 vss cparasitic c=20f
xcw4 z2 vss cparasitic c=20f
xcw5 cm vss cparasitic c=20f

* junctions of the drawn core
* the core's extraction gives none of these, so they are placed here from the drawn sizes that
* layout/core.py prints. each ota input well is 103.5 um by 11.5 um, 1192 um2 and 230 um of edge.
* ddnwpsub is the kit's only n-well to substrate junction, characterised as the outer diode of
* its isolbox. each follower sits in the 41.2 um by 12.5 um p-well of an isolbox of that size.
.param well_area=1192p well_perimeter=230u
.param isolation_length=43.3u isolation_width=14.6u
xwy1 inp vss ddnwpsub ab={well_area} pb={well_perimeter} $ 164 ff at tt
xwy2 inn vss ddnwpsub ab={well_area} pb={well_perimeter}
xwx1 xs1 vss ddnwpsub ab={well_area} pb={well_perimeter}
xwx2 xs2 vss ddnwpsub ab={well_area} pb={well_perimeter}
xisol1 outp vdd vss isolbox l={isolation_length} w={isolation_width} $ 0.47 pf from outp to vdd at tt
xisol2 outn vdd vss isolbox l={isolation_length} w={isolation_width}
.ends busnel_ia
