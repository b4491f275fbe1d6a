.subckt busnel_bias iref ri cm vbn vbnc vbp vbpc vbg fd fg vdd vss

* reference
* a diode-connected nmos unit leaves saturation at fast_hot, and the nmos copies run at several
* times its v_ds. the amplifier holds the unit's drain at vbp instead, the v_ds of xn2 and close
* to that of the buffer sink.
xnr iref vbn vss vss sg13_lv_nmos w=1u l=4u $ nmos unit, 414 mv of v_ds
* ri, the amplifier's input, is joined to iref one level up, where the loop can be opened
xa1 m ri t t sg13_lv_pmos w=16u l=2u $ 1.4 na each, wide so that the tail keeps its headroom
xa2 vbn vbp t t sg13_lv_pmos w=16u l=2u $ as xa1
xat1 t vbp t1 vdd sg13_lv_pmos w=1u l=4u $ two in series, 2.9 na, low gm for the margin
xat2 t1 vbp vdd vdd sg13_lv_pmos w=1u l=4u $ as xat1
xm1 m m vss vss sg13_lv_nmos w=1u l=4u $ mirror load, its offset is inside the loop
xm2 vbn m vss vss sg13_lv_nmos w=1u l=4u $ as xm1
xcc vbn iref cap_cmim w=37u l=37u $ about 2 pf across xnr, splits the poles of vbn and iref
* with no current in the reference, iref climbs above vbp until this device lifts vbn. biased,
* its gate sits 3 mv below its source.
xsu vbn vbp iref iref sg13_lv_pmos w=1u l=4u $ start-up, minimum unit

* pmos diode
xn2 vbp vbn vss vss sg13_lv_nmos w=1u l=4u $ nmos unit, 20 na
xp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, plain diode for the uncascoded copies

* nmos cascode bias
* the cascoded copies get about 6 kt/q of v_ds. the narrow diode stays short of its v_dssat at
* fast_hot, which lifts vbnc by a few mv only.
xp3 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, 20 na
xn3c vbnc vbnc n3 vss sg13_lv_nmos w=0.4u l=2u $ narrow for the v_gs it can reach as a diode
xn3t1 n3 vbnc n3a vss sg13_lv_nmos w=0.75u l=10u $ seven in series in triode, 100 mv
xn3t2 n3a vbnc n3b vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t3 n3b vbnc n3c vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t4 n3c vbnc n3d vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t5 n3d vbnc n3e vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t6 n3e vbnc n3f vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1
xn3t7 n3f vbnc vss vss sg13_lv_nmos w=0.75u l=10u $ as xn3t1

* pmos cascode bias
xn4 vbpc vbn vss vss sg13_lv_nmos w=1u l=4u $ nmos unit, 20 na
xp4c vbpc vbpc p4 vdd sg13_lv_pmos w=8u l=2u $ same density as the cascodes it biases
xp4t1 p4 vbpc p4a vdd sg13_lv_pmos w=2.3u l=10u $ three in series, 1/52 of the diode's w/l for a vsd near 4.6 kt/q
xp4t2 p4a vbpc p4b vdd sg13_lv_pmos w=2.3u l=10u $ as xp4t1
xp4t3 p4b vbpc vdd vdd sg13_lv_pmos w=2.3u l=10u $ as xp4t1

* input device replica
xp5 s vbp vdd vdd sg13_lv_pmos w=4u l=4u $ pmos unit, the replica's 20 na
xp6 s vbp p6 vdd sg13_lv_pmos w=4u l=4u $ three units in series, 6.7 na for the follower
xp7 p6 vbp p7 vdd sg13_lv_pmos w=4u l=4u $ as xp6
xp8 p7 vbp vdd vdd sg13_lv_pmos w=4u l=4u $ as xp6
xf fd cm s cm sg13_lv_pmos w=100u l=1u ng=10 $ w/l of 100 lifts vfwd, so the two sinks under s keep room when hot; short l keeps w and its drain leakage down
xfs1 fd vbn fs1 vss sg13_lv_nmos w=1.25u l=4u $ three in series, widened for 6.9 na at the low v_ds of the stack
xfs2 fs1 vbn fs2 vss sg13_lv_nmos w=1.25u l=4u $ as xfs1
xfs3 fs2 vbn vss vss sg13_lv_nmos w=1.25u l=4u $ as xfs1
* the replica runs at twice the input devices' density, so the ota's common source sits
* u_t ln 2 below s and the tail keeps the room that the denser follower takes
xr1 r vbgi s cm sg13_lv_pmos w=10u l=5u $ two input fingers in series, 20 na
xr2 vbgi vbgi r cm sg13_lv_pmos w=10u l=5u $ as xr1

* replica sink
* when hot, vbg sits under 0.1 v above vss at low cm, too little for a saturated sink. the follower's
* drain sets the gate of xx1 and xx2 instead, so the replica carries the rest of the 26.7 na.
* fd and fg are joined one level up, where the loop can be broken for its margin.
xx1 vbgi fg x1 vss sg13_lv_nmos w=1u l=4u $ two units in series lift fd for the follower's sink
xx2 x1 fg vss vss sg13_lv_nmos w=1u l=4u $ as xx1
xri vbgi vbg vss rhigh w=0.5u l=360u $ about 1 mohm, keeps the input gates' 10 pf out of the sink loop
.ends busnel_bias
