.subckt busnel_buffer in out vbn vdd vss
* follower
* bulk on its own source, drawn in an isolated p-well
xfollow vdd in out out sg13_lv_nmos w=280u l=1u ng=28 $ vgs near 0.1 v at slow_cold, input capacitance near 0.25 pf
* isolation junction
* sized for the drawn follower, whose 38.94 um by 10 um of activ (28 fingers), a 0.3 um ptap
* ring 0.21 um off it, the gate strap on one side and 0.59 um from the ring to the well edge
* (nmosi.b) fill a 41.2 um by 12.5 um p-well inside the 1.05 um nwell ring
xisol out vdd vss isolbox l=43.3u w=14.6u $ 0.47 pf from out to vdd at tt
* sink
xsink out vbn vss vss sg13_lv_nmos w=15u l=4u ng=15 $ 15 bias units, 289 na for 27 v/ms into 10 pf and the isolation at slow_cold
.ends
