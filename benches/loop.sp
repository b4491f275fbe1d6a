busnel loop bench: both x loops broken at the ota input, the vbg replica loop at the follower drain and the reference loop at its amplifier, tian double injection
.include $ROOT/cells/busnel_core.spice
.include $ROOT/cells/busnel_cfoa.spice
.include $ROOT/cells/busnel_ota.spice
.include $ROOT/cells/busnel_ccii.spice
.include $ROOT/cells/busnel_buffer.spice
.include $ROOT/cells/busnel_bias.spice
.include $ROOT/cells/busnel_ia.spice
.include $ROOT/benches/fixture.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}
vbody_p ep 0 dc 0
vbody_n en 0 dc 0
xfix ep en inp inn iref outp outn vdd 0 busnel_fixture residual=0

* busnel_ia with the pairs that busnel joins left apart for the probes
x1 inp inn outp outn iref ri 0 vdd vss x1 xs1 x2 xs2 fd fg busnel_ia

* probes, plus node on the ota side and on the replica sink side
vprobe1 xs1 x1 dc 0 ac 0
vprobe2 xs2 x2 dc 0 ac 0
iinject1 0 xs1 dc 0 ac 0
iinject2 0 xs2 dc 0 ac 0
vprobe3 fg fd dc 0 ac 0
iinject3 0 fg dc 0 ac 0
vprobe4 ri iref dc 0 ac 0
iinject4 0 ri dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "case dm_0mv" > loop.cfg
echo "case cm_0mv" >> loop.cfg
echo "case dm_10mv" >> loop.cfg
echo "case cm_10mv" >> loop.cfg
echo "case vbg_cm_m50mv" >> loop.cfg
echo "case vbg_cm_0mv" >> loop.cfg
echo "case vbg_cm_p50mv" >> loop.cfg
echo "case reference" >> loop.cfg

* antiphase drive probes the differential loop, in-phase drive the common-mode one
foreach residual 0 10
  if $residual = 10
    alter v.xfix.vresp dc = 0.005
    alter v.xfix.vresn dc = -0.005
  end
  foreach phase 180 0
    if $phase = 180
      set mode = dm
    else
      set mode = cm
    end
    alter @vprobe1[acmag] = 1
    alter @vprobe2[acmag] = 1
    alter @vprobe2[acphase] = $phase
    alter @iinject1[acmag] = 0
    alter @iinject2[acmag] = 0
    ac dec 20 1 10meg
    let vx = v(xs1)
    let ix = i(vprobe1)
    wrdata loop_{$mode}_{$residual}mv_v.txt vx ix
    alter @vprobe1[acmag] = 0
    alter @vprobe2[acmag] = 0
    alter @iinject1[acmag] = 1
    alter @iinject2[acmag] = 1
    alter @iinject2[acphase] = $phase
    ac dec 20 1 10meg
    let vx = v(xs1)
    let ix = i(vprobe1)
    wrdata loop_{$mode}_{$residual}mv_i.txt vx ix
  end
end

* vbg replica loop, both x loops closed, input common mode moved by both residual sources
alter @iinject1[acmag] = 0
alter @iinject2[acmag] = 0
foreach common -0.05 0 0.05
  set level = 0
  if $common < 0
    set level = m50
  end
  if $common > 0
    set level = p50
  end
  alter v.xfix.vresp dc = $common
  alter v.xfix.vresn dc = $common
  op
  let shift = abs(v(x1.cm) - $common)
  if shift > 5m
    echo "error: the common mode sits $&shift V away from $common V"
    quit 1
  end
  alter @vprobe3[acmag] = 1
  alter @iinject3[acmag] = 0
  ac dec 20 1 10meg
  let vx = v(fg)
  let ix = i(vprobe3)
  wrdata loop_vbg_cm_{$level}mv_v.txt vx ix
  alter @vprobe3[acmag] = 0
  alter @iinject3[acmag] = 1
  ac dec 20 1 10meg
  let vx = v(fg)
  let ix = i(vprobe3)
  wrdata loop_vbg_cm_{$level}mv_i.txt vx ix
  alter @iinject3[acmag] = 0
end

* reference amplifier loop, opened at the amplifier's input
alter v.xfix.vresp dc = 0
alter v.xfix.vresn dc = 0
alter @vprobe4[acmag] = 1
ac dec 20 1 10meg
let vx = v(ri)
let ix = i(vprobe4)
wrdata loop_reference_v.txt vx ix
alter @vprobe4[acmag] = 0
alter @iinject4[acmag] = 1
ac dec 20 1 10meg
let vx = v(ri)
let ix = i(vprobe4)
wrdata loop_reference_i.txt vx ix
.endc

.end
