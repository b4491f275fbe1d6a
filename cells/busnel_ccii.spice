.subckt busnel_ccii g x z vbp vdd vss

* x inverter
xhx sx vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=12 $ 240 na ceiling, in triode below fast_hot, at fast_hot it caps the current and cascodes the pmos
xpxa px g sx vdd sg13_lv_pmos w=6u l=4u $ sets 0.18 ua at tt with the trip point near -15 mv
xpxb x g px vdd sg13_lv_pmos w=12u l=1u ng=2 $ self-cascode, eight times the lower device's w/l
xnxb x g nx vss sg13_lv_nmos w=16u l=2u ng=2 $ self-cascode, kept in weak inversion
xnxa nx g nx2 vss sg13_lv_nmos w=1u l=10u $ two in series make w/l 0.05, 20 um2 for matching
xnxa2 nx2 g vss vss sg13_lv_nmos w=1u l=10u $ second half of the lower device

* z inverter, a copy of the x inverter
xhz sz vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=12
xpza pz g sz vdd sg13_lv_pmos w=6u l=4u
xpzb z g pz vdd sg13_lv_pmos w=12u l=1u ng=2
xnzb z g nz vss sg13_lv_nmos w=16u l=2u ng=2
xnza nz g nz2 vss sg13_lv_nmos w=1u l=10u
xnza2 nz2 g vss vss sg13_lv_nmos w=1u l=10u

* miller compensation with nulling resistor
xcc g cn cap_cmim w=36u l=36u $ 1.9 pf holds the crossover near 45 khz at fast_hot
xrn cn x vss rhigh w=0.5u l=500u $ about 1.6 mohm, puts the zero under the common-mode crossover at fast_hot
.ends busnel_ccii
