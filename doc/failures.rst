Design failures
===============

Each entry names the failing case, its cause and the fix that was taken. Where a later entry
replaced a fix, the earlier entry says so. The figures come from ``signoff sim`` runs of the
benches named, on the schematic.

Z output resistance of the first inverter
-----------------------------------------

The first CCII had the NMOS half of each inverter as a 0.9 um by 5 um device over a 0.9 um by
10 um device. Its Z output resistance was 33 MOhm at tt against the 250 MOhm that keeps the
current-transfer error under 1 %, and the Z-to-X gain came out 6 % low. The drain-side device
was too narrow to hold the lower device's drain, so both ran in saturation at moderate
inversion. The drain-side NMOS is now 16 um by 2 um over a lower device of w/l 0.05 (two 1 um
by 10 um devices in series), and the Z resistance is 480 MOhm at tt (``block_ccii``).

THD at fast_hot
---------------

With the inverters biased only by the rails, THD at fast_hot was -40.0 dB for 15 mV peak on
10 mV of residual DC (``thd``). At +-0.4 V and 70 C each inverter drew 0.65 uA and its NMOS ran
near an inversion coefficient of 15, so the Z node kept its output resistance only from about
0 V to 0.15 V while the signal and the residual swing it over 254 mV. Wider or longer
self-cascode devices and source degeneration moved THD by less than 2 dB. Each inverter's PMOS
side is now fed through its own header of 12 PMOS bias units (a 240 nA ceiling). Below
fast_hot the header is in triode and changes little. At fast_hot it caps the inverter current,
lowers the NMOS inversion level and cascodes the PMOS side. THD at fast_hot is now -53.3 dB,
and over 30 mismatch samples the worst is -47.3 dB at fast_hot and -55.5 dB at slow_cold
(``make thd-mismatch``). A 300 nA ceiling gave -49.6 dB nominal and -41.8 dB on the worst
sample, because the input offset adds to the residual and drives one Z node further out.

The same loss of compliance remains at 70 C with the rails at +-0.325 V. With the gate near
mid-supply the NMOS half of each inverter runs at 0.33 V to 0.4 V of gate drive, well above its
threshold when hot, so its saturation voltage is 0.2 V to 0.25 V whatever the self-cascode
ratio. THD at ff, +-0.325 V, 70 C is -36.9 dB and the beat error 10.5 % (``thd_hot_low`` and
``function_hot_low``). At tt and 70 C, 5 of 30 mismatch samples gave THD above -40 dB, the
worst -38.0 dB. These were tried and not kept:

* a symmetric Z divider (centre 0 V), 1 dB to 7 dB worse at every hot case;
* inverters of twice the size, 1.5 dB better at the crossing and 1.5 dB worse at fast_hot;
* a 160 nA to 200 nA ceiling with NMOS halves four to eight times wider, which pushes the
  trip point toward the OTA's lower output limit at fast_hot (slew 11 V/ms to 25 V/ms, THD
  -39.5 dB to -48 dB there).

The headers were later removed, together with the rail-set rest current (see Class AB of the
CCII).

Class AB of the CCII
--------------------

With both gates of each inverter on g, the rest current was set by the rails, the process and
the temperature (23 nA to 38 nA at slow_cold, 122 nA to 137 nA at ss, +-0.4 V, 0 C), and only
the header bounded it. A header idling at V_SD in weak inversion cannot pass more than
I_rest/(1 - exp(-V_SD/U_T)), so at fast_hot, where it set the current, the CCII was class A
(gm_X 2.3 uS to 2.9 uS, slew 31.7 V/ms as the settling of a 28.8 kHz loop), and at tt its
ceiling was about twice the rest current. The same spread caused the THD miss at 70 C with the
rails at +-0.325 V and the 42.8 deg common-mode margin at ss, +-0.4 V, 0 C with wcs passives.

The NMOS gates of both inverters of a CCII now share one node, gn. A 1 pF capacitor couples
g into gn, and a MOS pass device in weak inversion holds gn at the gate of a replica finger of
the inverter NMOS, fed by one PMOS bias unit. The pass device's gate is set by a diode of its
own size at 3 nA, so at rest it conducts U_T/3 nA, about 8 MOhm, at every corner. Below a few
kHz the NMOS halves carry six times the replica current, 140 nA, and the PMOS halves on g
carry the rest current plus the X current. Above that, gn follows a third of the swing of g
and both halves drive. The trip point is now vdd less the PMOS V_SG at the rest current, from
-70 mV at slow_cold to +156 mV at fast_hot, inside the OTA's output range at each corner
(``block_ccii``, ``block_ota``). Attempts, in order:

#. Rest current 160 nA, NMOS self-cascode of w/l 0.67 under eight times that w/l. The Z output
   resistance was 37.5 MOhm and the gain 19.57 dB at tt (``block_ccii``, ``ac``). In weak
   inversion a self-cascode multiplies the upper device's r_o by about its w/l ratio over n,
   and this kit's short NMOS has little r_o, so the ratio had to reach about 50.
#. NMOS lower device of eight 1 um by 24 um fingers under 64 um by 4 um, PMOS 16 um by 6 um
   under 32 um by 1.5 um, Z divider centred at 41 mV. THD was -45.1 dB at ff, +-0.325 V, 70 C
   and -41.7 dB on the worst of 30 samples at tt, 70 C (sample 2), against -36.9 dB and
   -38.0 dB before. The Z node that swings up reached 166 mV, 159 mV under vdd, where the PMOS
   self-cascode's output resistance has fallen from above 1 GOhm at 0.3 V of V_SD to about
   20 MOhm.
#. The Z divider centred at 8 mV (21 and 22 units to the rails, Thevenin 10.74 units), the
   rest current at 140 nA (six fingers) and the PMOS at 24 um by 6 um under 48 um by 3 um.
   THD is -52.0 dB at ff, +-0.325 V, 70 C, -63.1 dB at slow_cold and -49.5 dB on the worst
   sample at tt, 70 C. A centre of 24 mV gave -48.4 dB and -44.7 dB.

The pass device first ran at 1.2 nA (1 um by 16 um feed). During the 10 ms supply ramp the
coupling capacitor's charging current then held gn 1.6 mV off the replica until the ramp ended,
and the start-up bench, which bands gn against the replica at 1.5 mV, gave 1016 us at ss,
+-0.4 V, 0 C (wcs). At 3 nA the offset during the ramp is under 1 mV and start-up is within
220 us there. The shorter time constant of gn costs pull-down current on fast edges, which is
what the class AB row measures.
The capacitor was later raised to 1.2 pF (see Class AB mismatch row after the interleaved
layout).

A 1.5 pF Miller capacitor raised the fast_hot slew from 28.4 V/ms to 33.7 V/ms with the old
OTA mirrors. With the mirrors of the bias rework (w/l 0.2 at 101 um2) the common-mode X loop
then had 47.7 deg at fast_hot (``loop``, cm_0mv). The capacitor is back at 1.9 pF, and the
OTA's NMOS mirrors are 4 um by 16 um (w/l 0.25, 64 um2), which gives 55.7 deg at fast_hot and
61.8 deg at slow_cold. Smaller mirrors raise the offset (see Offset after the mirror change).

Offset after the mirror change
------------------------------

With the OTA's main NMOS mirrors at 64 um2 and the sense diodes and cross-coupled sinks scaled
with them (32 um2 and 26 um2), the offset over 30 samples at tt was -10.8 mV to 11.7 mV (mean
and three sigma, ``offset``) against the stretch row's 10 mV. The sense mirrors led it, because
their mismatch moves the current taken from the main diodes. At twice their area the offset was
-9.3 mV to 9.9 mV, and at three times (98 um2 and 78 um2, kept) it is -8.7 mV to 9.2 mV. The
common-mode X loop margin at fast_hot falls from 55.7 deg to 54.2 deg with them.

Noise from the OTA output mirror
--------------------------------

The first OTA (480 nA tail, 120 um2 PMOS output mirror) gave 58.6 uVrms at tt and 68.3 uVrms at
fast_hot against 60 uVrms (``noise``). The per-device listing put 47 % of the noise power in the
PMOS output mirror and most of the rest in the other mirrors, all of it referred to the input
through a bulk-driven transconductance of only 0.95 uS. The output mirror is now 480 um2 per
device and the tail 600 nA, with the main pair at 200 nA and the cross-coupled sinks at 0.8 of
the sense current, so 120 nA is left in each branch while the transconductance rose to 1.4 uS.
Noise is now 38.1, 35.6 and 44.8 uVrms at tt, slow_cold and fast_hot.

Common-mode phase margin at fast_hot
------------------------------------

With a 490 kOhm nulling resistor the common-mode X loop had 50 deg of phase margin at fast_hot
(``loop``, Tian probe). The zero of the Miller branch sat above the common-mode crossover. A
1.6 MOhm nulling resistor moves it below. The worst margin of the four probe cases was then
65.5 deg at fast_hot (``signoff run``).

Buffer gain
-----------

The source follower's gain is 0.95 at every corner, not the 0.997 that was planned
(``block_buffer``). In weak inversion the follower's transconductance is only about 20 times
the summed output conductance of the 1 um follower and the 4 um sink, and a longer follower
raises the Z node capacitance faster than it raises the gain. The gain error is systematic, so
the Z divider is 10.6 units of the R_G unit instead of 10, and the gain is 20.06, 20.08 and
19.98 dB at tt, slow_cold and fast_hot (``ac``).

Bias for vbg at low common mode
-------------------------------

A plain NMOS sink under the replica diode left its drain 60 mV to 80 mV above vss at a common
mode of -60 mV, so the sink left saturation and d(vbg)/d(cm) fell to 0.76 to 0.90. The
replica's sink is now driven from the drain of the cm follower, which keeps the replica current
set by the follower loop, and a 1 MOhm rhigh keeps the input gates' capacitance out of that
loop (its phase margin was 4 deg to 12 deg without it). The slope is now 0.988 to 1.010 over
cm from -60 mV to +60 mV at the three corners (``block_bias``).

That margin was not measured by any bench. The follower drain and the replica sink's gates are
now separate ports (fd and fg) of busnel_bias, joined in busnel_ia, and ``loop`` opens them with
a Tian probe at an input common mode of -50 mV, 0 and +50 mV. On the bias of that revision the
margin was 70.3 deg to 73.0 deg, and with the bias below it is 66.1 deg to 73.3 deg, the lowest
at fast_hot (``loop``, cases vbg_cm_m50mv, vbg_cm_0mv and vbg_cm_p50mv).

Start-up measured against the wrong node
----------------------------------------

The first start-up bench measured vbg against vss. On the 10 ms ramp vss is still moving in
the millisecond after both rails pass 90 %, so vbg looked unsettled for 915 us although it
follows cm, which stays at ground. The bench now measures vbg against cm, the current-source
gates within 1.5 mV of their final values (about 5 % of their current) and the cascode gates
within 3 mV, and settling is 60 us to 66 us.

Phase margin read a full turn high
----------------------------------

With the Miller capacitor wired to Z, the common-mode loop gain at slow_cold starts just past
-180 deg (two integrators and a pole). The measurement took the first point's phase on the
branch near +180 deg, unwrapped upward from there and printed a phase margin of 460 deg, which
would pass any limit. ``benches/measure.py`` now folds the margin into one turn (-180 deg to
+180 deg), and a test holds a loop that starts past -180 deg to its exact margin.

Crossings of the first crossings run
------------------------------------

The first ``make crossings`` run (commit a2839dd, schematic with the buffer's isolation
junction) missed three rows besides the two open hot low-supply rows. At ss, +-0.4 V, 0 C with
wcs passives (``ss_400_cold_wcs``) the common-mode X loop has 42.7 deg of phase margin at 0 mV
and 44.4 deg at 10 mV of residual against 45 deg, with its crossover at 254 kHz and a gain
margin of 5.9 dB (``loop``). With bcs passives at the same process, supply and temperature the
crossover is 90 kHz and the margin 84.6 deg, and ``ff_400_cold_wcs`` gives 58.1 deg at 209 kHz,
so the passive corner moves the common-mode crossover by almost a factor of three. After the
CCII rework (see Class AB of the CCII) the same case has 62.3 deg (``stability_cold_high``).

At ff, 70 C with the rails at +-0.325 V the THD row gives -36.9 dB and the beat row 10.5 % with
bcs passives (``ff_325_hot``), as in the open rows. With wcs passives the same case is worse,
-34.5 dB and 12.97 % (``thd_hot_low`` and ``function_hot_low`` at ``ff_400_hot_wcs``, whose
rows hold the rails at +-0.325 V). Every other row met its limit at all seventeen crossings,
and the worst skewed case is THD of -41.4 dB at ``sf_325_hot``. The table is doc/crossings.rst.

No row judges vbg's tracking, but ``block_bias`` in the same run shows it lost at 70 C with the
rails at +-0.325 V at every process, not only at ff. The least d(vbg)/d(cm) over cm from -60 mV
to +60 mV is 0.493 at ``ss_325_hot``, 0.495 at ``tt_325_hot`` and 0.482 at ``ff_325_hot``,
against 0.988 or more at the other eight crossings. This is the open item F2 of the design
review, now seen at ss and tt as well.

Bias copies at fast_hot
-----------------------

The wide-swing reference kept the NMOS unit's drain below its gate, which needs a gate voltage
of two V_DSsat. At 20 nA the unit's V_GS is 92 mV at fast_hot against a V_DSsat of 124 mV, so
xnr ran at 84 mV of V_DS and its cascode at 8 mV, and the copies ran high. The buffer sink
carried 349 nA, 372 nA and 426 nA at slow_cold, tt and fast_hot against 300 nA, and the OTA
tail 619 nA to 684 nA against 600 nA. The unit also loses about 8 % of its current for every
100 mV of V_DS that it gives up (4.5 % at a length of 16 um), at every corner, while the buffer
sink runs at 250 mV, 356 mV and 507 mV. A smaller reference W/L cannot help, because the
unit is shared with the buffer sink, and level shifts built from a V_GS move the wrong way
against the sink over the corners. A folded reference (a PMOS common gate into a diode at vbn)
was tried and not kept, because the current that it folds away depends on that diode's V_DS.
In its first version xnr kept only 11.2 nA to 15.6 nA of the 20 nA.

The reference is now a plain unit whose drain a small amplifier holds at vbp, the V_DS of xn2
(414 mV at tt). The PMOS diode is a plain diode, which suits the uncascoded PMOS copies. The
copy errors at rest are listed below (``block_bias``, row ``bias_copy``).

.. list-table::
   :header-rows: 1

   * - copy, design current
     - tt
     - slow_cold
     - fast_hot
   * - OTA tail xp0, 600 nA
     - +0.6 %
     - +0.7 %
     - -2.3 %
   * - buffer sink xsink, 300 nA
     - -1.8 %
     - -1.3 %
     - -5.1 %
   * - OTA output copy xn6 through vbnc, 120 nA
     - -1.9 %
     - -2.3 %
     - -3.3 %
   * - OTA output copy xp7 through vbpc, 120 nA
     - -1.9 %
     - -2.4 %
     - -3.2 %
   * - CCII feed unit, 20 nA
     - +0.8 %
     - +1.3 %
     - -2.3 %

An NMOS unit cascoded by vbnc sits at the cascode target and carries 16 % less at tt, so vbn
suits uncascoded copies only. No cell cascodes an NMOS unit with vbnc.

Cascode targets
---------------

The self-biased cascode branches set 4.3 kT/q to 4.7 kT/q of V_DS, inside the V_DSsat of the
devices they serve. The NMOS branch now has seven triode devices under a narrow diode and puts
the OTA's NMOS copies at 147 mV at tt, 21 mV to 35 mV above V_DSsat at the three corners, with
their cascodes 26 mV or more above theirs. The PMOS branch has three triode devices for 4.6
kT/q, and the OTA's PMOS copies sit 11 mV to 15 mV above V_DSsat. The NMOS generator diode
xn3c stays 13 mV short of its V_DSsat at fast_hot. A narrower diode gains little there, because
the kit's narrow NMOS has a lower threshold, and the shortfall lifts vbnc by a few millivolts
only. The OTA's PMOS output mirror is a wide-swing pair on a V_SG of 208 mV at fast_hot, which
cannot hold both of its devices above V_DSsat. Its diode-side cascode runs in triode there, and
the copy still matches within 0.1 %.

OTA mirror pole
---------------

At fast_hot the OTA's NMOS diodes (w/l 2) sat at a V_GS of 56 mV, and their cascoded copies
carried 182 nA against 148 nA. Narrower diodes at equal area do not keep the pole, because the
diodes move into moderate inversion, where gm/I falls and the gate capacitance rises. The table
gives the common-mode X loop margin at fast_hot (``loop``, case cm_10mv) for the diode sizes
tried, with the copies and cross-coupled sinks scaled alike and the new bias.

.. list-table::
   :header-rows: 1

   * - main diodes
     - phase margin
     - note
   * - w/l 2, 200 um2 (before)
     - 61.1 deg
     - V_GS under 4 kT/q at fast_hot
   * - w/l 0.5, 200 um2
     - 56.2 deg
     - copies 9.7 % high at fast_hot
   * - w/l 0.3, 208 um2
     - 52.4 deg
     - V_GS 114 mV at fast_hot
   * - w/l 0.2, 180 um2
     - 50.5 deg
     - V_GS 138 mV at fast_hot
   * - w/l 0.2, 125 um2
     - 54.6 deg
     - offset -6.9 mV to 7.2 mV
   * - w/l 0.2, 101 um2 (kept)
     - 56.2 deg
     - offset -7.4 mV to 7.7 mV
   * - w/l 0.2, 80 um2
     - 58.2 deg
     - offset -8.1 mV to 8.5 mV
   * - w/l 0.1, 202 um2
     - 41.0 deg
     - V_GS 178 mV at fast_hot

The kept diodes are 4.5 um by 22.5 um, with V_GS of 145 mV at fast_hot. Their lower gm/I lets
half the area hold the offset where it was (mean and three sigma -7.6 mV to 7.5 mV before,
``offset``). Noise is 36.4, 34.1 and 37.8 uVrms at tt, slow_cold and fast_hot (``noise``).

Reference loop and the iref pin
-------------------------------

The amplifier and xnr form a two-stage loop, compensated by a 2 pF capacitor across xnr. With
a 5 nA amplifier tail the margin at the amplifier's input was 66 deg with the fixture's 1 pF on
iref, but fell to 29 deg at fast_hot with 4 pF more on the pin. With the 2.9 nA tail it is 77
deg to 81 deg, and 54 deg to 62 deg with 4 pF more. These figures come from runs on a copy of
the cell with a Tian probe at xa1's gate, since no bench of the project opens this loop. The
circuit that feeds iref should load it with less than 5 pF.

The slow loop lengthens the start-up. During a fast ramp vbn overshoots, xnr pulls iref down to
vss, and iref then climbs back at the rate that the amplifier's tail current allows through
the 2 pF capacitor. After the 10 us ramp the bias settles in 228 us, 98 us and 293 us at tt,
slow_cold and fast_hot against 59 us to 66 us before (``startup``), and in 208 us, 77 us and
276 us in ``block_bias``. A 1.5 pF capacitor shortened the fast ramp's settling by
a quarter, left the slow ramp as it was and cost margin (36 deg at fast_hot with 4 pF more on
the pin), so it was not kept.

Bias currents that follow the supply
------------------------------------

Because the reference's V_DS now follows the rails, an NMOS copy held at a fixed V_DS changes
with the supply. The cascoded NMOS test unit moves by 8.5 % from +-0.325 V to +-0.4 V at tt
(0.9 % before, ``block_bias``), while the PMOS one moves by 0.08 %. The cm follower's sink is
such a copy, so vbg - cm moves by a few millivolts with the supply, and during the 10 ms ramp
it is the last signal to settle (279 us, 352 us and 326 us at tt, slow_cold and fast_hot,
``startup``).

The same sink lost current to the reference's higher V_DS, down to 4.5 nA at fast_hot, which
lowered V_fwd and let the replica sink leave saturation sooner at the ff, +-0.325 V crossing.
Its three devices are now 1.25 um wide, for 6.9 nA at tt. At that crossing V_fwd is -24 mV and
the lowest d(vbg)/d(cm) between -60 mV and +60 mV is 0.53, against -20 mV and 0.48 before
(``block_bias`` with ``--at vdd=0.325 --at vss=-0.325``).

vbg at 70 C on the lowest rails
-------------------------------

With the rails at +-0.325 V and 70 C, vbg stopped following cm at the low end of the range. The
least d(vbg)/d(cm) between -60 mV and +60 mV was 0.715 at ``ss_325_hot``, 0.629 at
``tt_325_hot`` and 0.527 at ``ff_325_hot`` (``block_bias``, commit 12fbc47). In weak inversion
vbg - cm is set by the density ratio of the replica to the follower, about 1160, and comes to n
U_T ln 1160, 257 mV when hot. At ``ff_325_hot`` vbg was 68 mV above vss at cm = 0 and 14 mV at
cm = -60 mV (on a scratch copy of the bench's circuit), so the replica's sink ran deep in
triode. The follower was short of room as well. V_fwd was -20 mV to -24 mV, so s sat only about
241 mV above vss at cm = -60 mV, which had to hold the follower and its sink, each near 120 mV
of V_DSsat when hot.

The input devices are now at a quarter of their former density at equal area (main pair ten 10
um by 5 um fingers, sense pair five), which lifts vbg by n U_T ln 4, about 50 mV when hot. The
follower is at twice its former density (W/L 100), which lifts V_fwd by U_T ln 2. The replica
is two input fingers in series, twice the input devices' density, so the OTA's common source
sits U_T ln 2 below s and the tail keeps its room: at cm = +60 mV the tail is 15.6 mV above its
V_DSsat at slow_cold (14.1 mV before) and 94.5 mV at ``ss_400_cold_wcs`` (92.9 mV), with the
input devices 168 mV or more above theirs (``block_bias``, ``margin_top_ota_*``). The project
row ``vbg_tracking`` holds the slope at fast_hot on +-0.325 V.

.. list-table::
   :header-rows: 1

   * - corner or crossing
     - before
     - after
   * - ``ss_325_hot``
     - 0.715
     - 0.986
   * - ``tt_325_hot``
     - 0.629
     - 0.984
   * - ``ff_325_hot``
     - 0.527
     - 0.974
   * - tt, slow_cold, fast_hot and the other eight crossings
     - 0.986 to 1.011
     - 0.994 to 1.026

The highest slope, 1.026 at slow_cold, comes from the top of the range, where xp5, the
replica's current source, reaches its V_DSsat under the higher s. The replica loop keeps 63 deg
to 75 deg of margin at the three corners and at ``ss_400_cold_wcs``, ``ss_325_hot``,
``tt_325_hot`` and ``ff_325_hot`` (``loop``, vbg cases), and start-up settles in 164 us to 345
us (``startup``).

The lower density moves the input devices from moderate toward weak inversion, so the OTA's
transconductance rises from 1.41 uS to 1.61 uS at tt and from 1.50 uS to 1.73 uS at slow_cold
(``block_ota``). The same density at L = 10 um and four times the area gives 1.71 uS at
slow_cold, so the rise does not come from the shorter length. Noise falls from 40.7 uVrms to
37.3 uVrms at tt and bandwidth and slew rise, but the common-mode X loop at slow_cold loses
about 11 deg: 50.9 deg against 61.8 deg (case cm_10mv), and 50.1 deg against 61.0 deg on +-0.4
V (``loop``). The X loop's compensation is in busnel_ccii. Offset over 30 samples at tt is
-10.1 mV to 9.6 mV at three sigma (-10.8 mV to 11.7 mV before) and the worst CMRR 78.9 dB (77.1
dB before).

These were tried on a scratch copy of the ``block_bias`` circuit at ``ff_325_hot`` and not
kept:

* the input devices at a quarter of the density with the follower unchanged, 0.956, because the
  follower then ran 2 mV under its V_DSsat at cm = -60 mV. The main pair was in 20 um fingers
  and the sense pair in 10 um ones, and the narrower fingers took more than their share, leaving
  the main pair at 187 nA instead of 200 nA;
* the input devices at L = 3 um (an eleventh of the density) with the follower unchanged, 0.972,
  with the sense pair taking most of the tail and the main pair left at 73 nA;
* one replica sink unit instead of two in series, 0.969, and three in series, 0.965;
* the follower at W/L 60 and the replica at three times the input density, 0.980, which puts
  xp5 12 mV into triode at slow_cold and cm = +60 mV.

Note that at ``ff_325_hot`` the OTA's main pair leaves saturation below a common mode of about
-50 mV (20 mV under V_DSsat at -60 mV on the scratch copy, 15 mV before the change). No bench
prints that margin yet.

Input wells drawn the wrong way round
-------------------------------------

The first draw of the core put the main and sense devices whose drains are d3 and d1 in the well
on xs, and those on d4 and d2 in the well on y. The OTA's inn is y and its inp is xs, so each
input's devices sat in the other input's well. LVS found it (``signoff run signoff/core.toml
--only lvs``: n5 and n6 of both OTAs wired differently). The fix was to swap the two drain pairs
in ``row_inputs`` of layout/core.py. The planted layout fault
(tests/faults/sense_in_other_well.patch) repeats half of this slip for the sense devices.

Implant spacing in the first draw of the core
---------------------------------------------

The first run of the kit's DRC deck on the drawn core found pSD.b (pSD space, 0.31 um) between
PMOS fingers placed 0.5 um apart, each with its own PCell implant, and pSD.j (pSD to an NFET
gate, 0.30 um) between the follower's inner substrate tie and its gates. The fix was one pSD
shape over each group of PMOS fingers, 1 um between separate PMOS PCells, and the follower's
fingers 0.11 um further from the tie.

Class AB mismatch row after the interleaved layout
--------------------------------------------------

ccii_class_ab_mismatch fell from 3.18 to 2.955 (fast_hot, sample 26, limit 3) in ``signoff run
signoff/busnel.toml`` at 13029de. In the same change the CCII's lower PMOS devices (xpxa, xpza)
became two fingers each so that the X and Z inverters could be interleaved, and the block bench's
load on x became the kit's junction model in place of a fixed estimate. Which of the two moved the
thin margin has not been separated.

At fast_hot the pull-down is the smaller drive, 483 nA to 572 nA against a rest current of 119 nA
to 194 nA (sigma 14.6 nA), and the ratio is least on the samples with the most rest current. The
inverter NMOS is near moderate inversion at rest, so its peak current on a fast edge grows more
slowly than its rest current. Sample 26 idles at 194 nA. Operating points of the 30 samples at
fast_hot, with the mismatch of some devices switched off (mm_ok=0 on copies of the run decks),
show where the spread comes from:

.. list-table::
   :header-rows: 1

   * - devices without mismatch
     - rest current sigma
     - inverter NMOS current sigma
     - sample 26
   * - none
     - 14.6 nA
     - 11.2 nA
     - 193.7 nA
   * - the replica and the gate bias (xpb, xnbb, xnba, xpr, xnrd, xnps)
     - 13.9 nA
     - 10.7 nA
     - 189.0 nA
   * - the reference unit xnr and its copy xn2 in busnel_bias
     - 13.7 nA
     - 3.3 nA
     - 119.0 nA

Most of the NMOS current's spread comes from vbp. The reference current reaches it through xnr
and xn2, two 1 um by 4 um NMOS units, and arrives with a sigma of 7.5 %. The rest current that the bench divides by is the PMOS half's, which
also carries the X current that the CFOA's offset drives into half of R_G (sigma 9.2 nA). The
replica's own devices add about 4.5 nA in quadrature. These were tried, in order (``block_ccii``,
30 samples at tt and fast_hot):

.. list-table::
   :header-rows: 1

   * - change
     - worst at tt
     - worst at fast_hot
     - rest current sigma, tt and fast_hot
   * - none (c169c54)
     - 3.846 (sample 26)
     - 2.955 (sample 26)
     - 14.3 nA, 14.6 nA
   * - xpb 8 um by 8 um, xnbb 16 um by 8 um in two fingers
     - 3.886 (sample 26)
     - 2.980 (sample 26)
     - 14.4 nA, 14.6 nA
   * - xcq 28 um by 28 um (kept)
     - 4.132 (sample 26)
     - 3.310 (sample 26)
     - 14.3 nA, 14.6 nA

The larger replica left the spread where it was. Its small gain came from the nominal rest
current, which fell from 138.8 nA to 134.8 nA at fast_hot because the 8 um PMOS carries less than
the 4 um unit at the same W/L, so it was not kept.

The coupling capacitor is now 1.2 pF, and gn takes 0.32 to 0.34 of the swing of g at 20 kHz at
fast_hot (0.29 to 0.31 before). The pull-down on sample 26 at fast_hot is 641 nA, and with 26 um,
28 um and 30 um sides the ratio there is 2.955, 3.310 and 3.673. The DC operating point does not
change. The worst X loop margin is 48.1 deg at fast_hot (cm_0mv, crossover 41.1 kHz) against
47.9 deg before, and 64.7 deg at slow_cold and 63.8 deg at slow_cold on +-0.4 V against 64.9 deg
and 63.8 deg (``loop``, extracted core). The ratio without mismatch is 4.16 at fast_hot (3.69
before). The slew rate at fast_hot falls from 30.1 V/ms to 30.0 V/ms, start-up moves by 2 us at
most (339 us at slow_cold), and the core's outline is unchanged, because the Miller capacitor sets
the height of its row. Every sample at tt and fast_hot now holds at least 3.3, so the change was
kept.

Fault builds racing in the kit's PCell library
-----------------------------------------------

A clean-clone CI run failed one Miller fault's ``make gds``: the kit's PCell library writes and
deletes fixed file names in the temporary folder while it loads, and the two faults' copies built
at once. The fix gives each run of layout/core.py a temporary folder of its own before the library
is loaded.

Noise band short of 150 Hz
--------------------------

The noise bench swept ``dec 50 0.5 150``. A decade sweep from 0.5 Hz has its 123rd point at
144.2 Hz and its next beyond 150 Hz, so ngspice stopped at 144.2 Hz and the noise row's figure
covered 0.5 Hz to 144 Hz. The sweep now starts at 0.4967 Hz, whose 124th point is 150 Hz, which
adds about 0.2 uVrms (34.24 uVrms to 34.41 uVrms at tt). The model's own comparison run uses the
same sweep.

Model bandwidth before the Z inverter's Miller term
---------------------------------------------------

The first model composed the blocks with the wiring of the extracted core, but left out the
gate-drain capacitance of the Z inverter between g and z. z swings about 13 times g, so that
capacitance (42 fF with wiring) adds about half a picofarad at g. Without it the model's bandwidth
was 53 kHz, 78 kHz and 29 kHz against 48.8 kHz, 62.2 kHz and 27.4 kHz on the transistors (8.5 %,
24.9 % and 6.4 % at tt, slow_cold and fast_hot). The CCII block bench now gives C_gz and C_xz, the
model carries both as Miller terms, and the error is 4.0 %, 3.8 % and 0.6 %.

The model's scalar parameters were first checked against a composition of the blocks' measured
admittances at every frequency, which matched the schematic amplifier. That check at first
disagreed at fast_hot by 40 % in loop gain, because it took R_G as 500 kOhm at every corner. The
rhigh unit is 170 kOhm at fast_hot (bcs, 70 C) and 332 kOhm at slow_cold, so the model reads R_G,
R_Z and the other passives from a block bench at the corner.

A stray line taken as a figure
------------------------------

A warning from numpy that quoted the source line ``table = np.loadtxt(...)`` reached the model
bench's output, and signoff read it as a figure named table. The bench now reads the record
without numpy's text reader and turns every warning into an error, which stops the run.

CMRR at fast and hot on the lowest rails
----------------------------------------

At ff, +-0.325 V and 70 C the worst of the cmrr row's 30 samples gave 53.3 dB with the core
extracted (sample 15) and 51.0 dB on the schematic (sample 16), against 55 dB. The OTA's sense
pair kept 13 mV and its main pair 34 mV of V_DS over V_DSsat there. The common mode moves cs
with it but not the NMOS diodes' gates (d1 to d4), so it changed the pairs' V_DS one for one,
and on a mismatched die the two sides' currents followed it unequally. The project row
``cmrr_hot_low`` holds the cmrr bench at that crossing.

The fix lowers d1 to d4 with more W/L in the NMOS diodes, their copies and the sinks, at no
less area, so that the offset does not grow. Worst of 30 samples at the crossing, schematic:

.. list-table::
   :header-rows: 1

   * - NMOS sizes
     - CMRR
     - offset, three sigma at tt
     - margin of the sinks xn7, xn8 at the crossing, nominal
   * - before: xn1, xn2 3.5/28, xn7, xn8 2.8/28, xn3 to xn6 4/16
     - 51.0 dB
     - -8.0 mV to 9.1 mV
     - 5.4 mV
   * - 1: xn1, xn2 5/20, xn7, xn8 4/20
     - 57.6 dB
     - not run
     - 15.2 mV
   * - 2: xn1, xn2 6/16, xn7, xn8 4.8/16
     - 58.1 dB
     - not run
     - 18.6 mV
   * - 3: as 2, xn3 to xn6 4.9/13
     - 65.3 dB
     - -8.8 mV to 10.3 mV
     - 0.6 mV
   * - 3: xn1, xn2 7/20, xn7, xn8 5.6/20, xn3 to xn6 6/16
     - 68.3 dB
     - -7.5 mV to 8.7 mV
     - -3.4 mV
   * - 3: as above, xn3 to xn6 5/16 (kept)
     - 63.8 dB
     - -7.8 mV to 8.9 mV
     - 6.5 mV

Widening the sense diodes alone freed the sense pair, but the main pair then set the error.
Lowering d3 and d4 also lowers the V_DS of the sinks, whose drains they are, so the main diodes
stop at w/l 0.31, where the sinks keep a little more margin than before. Raising vbg through the
replica's density was not taken, because it raises cs at every corner and the tail keeps only
15.6 mV at slow_cold at the top of the common-mode range (``block_bias``).

Common-mode range sweep at fast_hot
-----------------------------------

After the OTA's NMOS mirrors were resized, the operating point of one step of the cm_range
integrator bench at fast_hot (-264 mV of common mode) no longer converged. Gmin and source
stepping and the transient fallback all failed there, and more steps, more iterations, a longer
ramp, a looser reltol and a larger gmin did not help, while -263.5 mV converged. Each step starts
its operating point from nothing. No fix is in the bench yet, so the datasheet gives no
common-mode range or residual range at fast_hot. No row judges this bench.
