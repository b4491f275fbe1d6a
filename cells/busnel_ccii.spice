.subckt busnel_ccii g x z vbp vdd vss

* x inverter
* the pmos gates sit on g and the nmos gates on gn, which follows g through xcq above a few khz.
* below that the nmos halves carry the replica's current, so the rest current comes from the
* reference and the pull-down has no ceiling on fast edges.
xpxa px g vdd vdd sg13_lv_pmos w=24u l=6u ng=2 $ trip point 22 mv at 140 na, 144 um2 for flicker noise
xpxb x g px vdd sg13_lv_pmos w=48u l=3u ng=6 $ self-cascode, eight times the lower device's w/l
xnxb x gn nx vss sg13_lv_nmos w=48u l=4u ng=6 $ self-cascode, 48 times the lower device's w/l for r_z
xnxa nx gn vss vss sg13_lv_nmos w=6u l=24u ng=6 $ six replica fingers, 140 na

* z inverter, a copy of the x inverter
xpza pz g vdd vdd sg13_lv_pmos w=24u l=6u ng=2
xpzb z g pz vdd sg13_lv_pmos w=48u l=3u ng=6
xnzb z gn nz vss sg13_lv_nmos w=48u l=4u ng=6
xnza nz gn vss vss sg13_lv_nmos w=6u l=24u ng=6

* nmos gate bias
* one finger of the inverter nmos carries the unit current and the pass device's 3 nA
xpb gb vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, 20 na
xnbb gb gb nb vss sg13_lv_nmos w=8u l=4u
xnba nb gb vss vss sg13_lv_nmos w=1u l=24u

* gate coupling and its dc path
* xnps conducts u_t over xnrd's current at rest, about 8 mohm, so gn settles in tens of us
xcq g gn cap_cmim w=28u l=28u $ 1.2 pf, gn takes 0.36 of the swing of g at 20 khz. 1 pf left the worst mismatch samples' pull-down under three times the rest current
xpr gr vbp vdd vdd sg13_lv_pmos w=1u l=8u $ 3 na
xnrd gr gr gb vss sg13_lv_nmos w=1u l=10u $ weak inversion at 3 na
xnps gb gr gn vss sg13_lv_nmos w=1u l=10u $ same size and bias as xnrd

* miller compensation with nulling resistor
xcc g cn cap_cmim w=39u l=39u $ 2.2 pf
xrn cn x vss rhigh w=0.5u l=38.9u b=9 $ about 1.3 mohm, ten legs
.ends busnel_ccii
