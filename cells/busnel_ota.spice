.subckt busnel_ota inp inn out vbp vbnc vbpc vbg vdd vss

* tail
xp0 cs vbp vdd vdd sg13_lv_pmos w=120u l=4u ng=30 $ 30 bias units, 600 na, no cascode so cs keeps its headroom at slow_cold

* main pair, bulk driven, gates on the replica voltage
* the input wells' junctions to the substrate are placed in busnel_ia
xp3 d3 vbg cs inn sg13_lv_pmos w=100u l=5u ng=10 $ 200 na, 500 um2 for flicker noise and offset, w/l of 20 keeps vbg off vss when hot
xp4 d4 vbg cs inp sg13_lv_pmos w=100u l=5u ng=10 $ same as xp3, shares the inp well with xp2

* sense pair
xp1 d1 vbg cs inn sg13_lv_pmos w=50u l=5u ng=5 $ half the main current, same fingers, since narrower ones carry more at this length
xp2 d2 vbg cs inp sg13_lv_pmos w=50u l=5u ng=5 $ same as xp1

* sense diodes and cross-coupled sinks
xn1 d1 d1 vss vss sg13_lv_nmos w=7u l=20u ng=2 $ 100 na diode, w/l of 0.35 keeps the sense pair saturated at 70 c on +-0.325 v, 140 um2 for offset
xn2 d2 d2 vss vss sg13_lv_nmos w=7u l=20u ng=2 $ same as xn1
xn7 d4 d1 vss vss sg13_lv_nmos w=5.6u l=20u ng=2 $ 0.8 of the sense current, takes 75 na from xn4 at rest
xn8 d3 d2 vss vss sg13_lv_nmos w=5.6u l=20u ng=2 $ same as xn7 on the other side

* main diodes
xn3 d3 d3 vss vss sg13_lv_nmos w=5u l=16u ng=2 $ 126 na left after the sink, w/l of 0.31 lowers d3 for the main pair while v_gs stays above the sinks' v_dssat at fast_hot
xn4 d4 d4 vss vss sg13_lv_nmos w=5u l=16u ng=2 $ same as xn3

* output mirrors, wide-swing cascodes
xn5 n5 d3 vss vss sg13_lv_nmos w=5u l=16u ng=2 $ 1:1 copy of xn3
xn5c a vbnc n5 vss sg13_lv_nmos w=12u l=2u ng=6 $ six cascode units for 120 na
xn6 n6 d4 vss vss sg13_lv_nmos w=5u l=16u ng=2 $ 1:1 copy of xn4
xn6c out vbnc n6 vss sg13_lv_nmos w=12u l=2u ng=6 $ six cascode units
xp6 p6 a vdd vdd sg13_lv_pmos w=48u l=10u ng=8 $ 480 um2, this mirror led the flicker noise at 120 um2
xp6c a vbpc p6 vdd sg13_lv_pmos w=48u l=2u ng=6 $ six cascode units
xp7 p7 a vdd vdd sg13_lv_pmos w=48u l=10u ng=8 $ same as xp6
xp7c out vbpc p7 vdd sg13_lv_pmos w=48u l=2u ng=6 $ six cascode units
.ends busnel_ota
