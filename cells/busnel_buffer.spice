.subckt busnel_buffer in out vbn vdd vss
* follower
* bulk on its own source, drawn in an isolated p-well whose junctions busnel_ia carries
xfollow vdd in out out sg13_lv_nmos w=280u l=1u ng=28 $ vgs near 0.1 v at slow_cold, input capacitance near 0.25 pf
* sink
xsink out vbn vss vss sg13_lv_nmos w=15u l=4u ng=15 $ 15 bias units, 289 na for 27 v/ms into 10 pf and the isolation at slow_cold
.ends
