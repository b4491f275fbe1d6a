.subckt busnel_ccii g x z vbp vdd vss

* x inverter
xpxa px g vdd vdd sg13_lv_pmos w=24u l=6u $ trip point near vdd less 0.36 v at 160 na
xpxb x g px vdd sg13_lv_pmos w=48u l=3u ng=6 $ self-cascode, eight times the lower device's w/l
xnxb x gn nx vss sg13_lv_nmos w=48u l=4u ng=6 $ self-cascode, eight times the lower device's w/l
xnxa nx gn vss vss sg13_lv_nmos w=6u l=24u ng=6 $ eight replica units, 160 na

* z inverter, a copy of the x inverter
xpza pz g vdd vdd sg13_lv_pmos w=24u l=6u
xpzb z g pz vdd sg13_lv_pmos w=48u l=3u ng=6
xnzb z gn nz vss sg13_lv_nmos w=48u l=4u ng=6
xnza nz gn vss vss sg13_lv_nmos w=6u l=24u ng=6

* nmos gate bias, one finger of the inverter nmos at one reference unit
xpb gb vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, 20 na
xnbb gb gb nb vss sg13_lv_nmos w=8u l=4u
xnba nb gb vss vss sg13_lv_nmos w=1u l=24u

* gate coupling and its dc path
xcq g gn cap_cmim w=26u l=26u $ 1 pf couples g into the nmos gates above the dc path's corner
xpr gr vbp vdd vdd sg13_lv_pmos w=1u l=8u $ an eighth of a unit, about 2.5 na
xnrd gr gr gb vss sg13_lv_nmos w=1u l=10u $ sets the pass device's forward current
xnps gb gr gn vss sg13_lv_nmos w=1u l=10u $ ut over 1.2 na, about 20 mohm at rest

* miller compensation with nulling resistor
xcc g cn cap_cmim w=36u l=36u $ 1.9 pf
xrn cn x vss rhigh w=0.5u l=500u $ about 1.6 mohm
.ends busnel_ccii
