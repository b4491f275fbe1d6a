.subckt busnel_ia inp inn outp outn iref gnd vdd vss
xbias iref iref cm vbn vbnc vbp vbpc vbg fd fd vdd vss busnel_bias
xcore inp inn x1 x2 z1 z2 outp outn vbn vbnc vbp vbpc vbg vdd vss busnel_core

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
.ends busnel_ia
