.subckt busnel_bias iref cm vbn vbnc vbp vbpc vbg fd fg vdd vss

* reference
xnrc iref vbnc nr vss sg13_lv_nmos w=2u l=2u $ cascode density at 20 na
xnr nr iref vss vss sg13_lv_nmos w=1u l=4u $ nmos unit
xrl iref vbn vss rhigh w=0.5u l=18u $ about 50 kohm, small beside the diode's 1/gm

* pmos diode
xn2 n2 vbn vss vss sg13_lv_nmos w=1u l=4u $ nmos unit, 20 na
xn2c vbp vbnc n2 vss sg13_lv_nmos w=2u l=2u $ cascode density
xp2c vbp vbpc p2 vdd sg13_lv_pmos w=8u l=2u $ pmos cascode density
xp2 p2 vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit

* nmos cascode bias
xp3 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, 20 na
xn3c vbnc vbnc n3 vss sg13_lv_nmos w=2u l=2u $ same density as the cascodes it biases
xn3t1 n3 vbnc n3a vss sg13_lv_nmos w=0.75u l=10u $ four in series, 1/53 of the diode's w/l for a vds of 4.3 to 4.7 kt/q
xn3t2 n3a vbnc n3b vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t3 n3b vbnc n3c vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t4 n3c vbnc vss vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1

* pmos cascode bias
xn4 vbpc vbn vss vss sg13_lv_nmos w=1u l=4u $ nmos unit, 20 na
xp4c vbpc vbpc p4 vdd sg13_lv_pmos w=8u l=2u $ same density as the cascodes it biases
xp4t1 p4 vbpc p4a vdd sg13_lv_pmos w=2.3u l=10u $ two in series, 1/35 of the diode's w/l for a vsd near 4.3 kt/q
xp4t2 p4a vbpc vdd vdd sg13_lv_pmos w=2.3u l=10u $ as xp4t1

* start-up
* iref rises to the rail while vbnc is low, so this device pulls vbnc up until the reference
* cascode conducts. biased, its gate sits about 0.1 v below its source.
xnsu vdd iref vbnc vss sg13_lv_nmos w=0.5u l=2u $ narrow, leaks under 0.1 na at 70 c

* input device replica
xp5 s vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, the replica's 20 na
xp6 s vbp p6 vdd sg13_lv_pmos w=4u l=4u $ three units in series, the follower's 6.7 na
xp7 p6 vbp p7 vdd sg13_lv_pmos w=4u l=4u $ as xp6
xp8 p7 vbp vdd vdd sg13_lv_pmos w=4u l=4u $ as xp6
xf fd cm s cm sg13_lv_pmos w=200u l=1u ng=20 $ w/l of 200 sets vfwd, short l keeps w and its drain leakage down
xfs1 fd vbn fs1 vss sg13_lv_nmos w=1u l=4u $ three units in series, 6.7 na
xfs2 fs1 vbn fs2 vss sg13_lv_nmos w=1u l=4u $ as xfs1
xfs3 fs2 vbn vss vss sg13_lv_nmos w=1u l=4u $ as xfs1
xr vbgi vbgi s cm sg13_lv_pmos w=5u l=10u $ input device density at 20 na

* replica sink
* vbg sits under 0.1 v above vss at low cm, too little for a saturated sink. the follower's
* drain sets the gate of xx1 and xx2 instead, so the replica carries the rest of the 26.7 na.
* fd and fg are joined one level up, where the loop can be broken for its margin.
xx1 vbgi fg x1 vss sg13_lv_nmos w=1u l=4u $ two units in series lift fd for the follower's sink
xx2 x1 fg vss vss sg13_lv_nmos w=1u l=4u $ as xx1
xri vbgi vbg vss rhigh w=0.5u l=360u $ about 1 mohm, keeps the input gates' 10 pf out of the sink loop
.ends busnel_bias
