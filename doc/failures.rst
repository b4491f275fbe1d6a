Design failures
===============

Each entry names the failing case, its cause and the fix that is now in the cells. The figures
come from ``signoff sim`` runs of the benches named, on the schematic.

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
``function_hot_low``, open in the pending list). At tt and 70 C, 5 of 30 mismatch samples give
THD under -40 dB, the worst -38.0 dB (``make hot-mismatch``). These were tried and not kept:

* a symmetric Z divider (centre 0 V), 1 dB to 7 dB worse at every hot case;
* inverters of twice the size, 1.5 dB better at the crossing and 1.5 dB worse at fast_hot;
* a 160 nA to 200 nA ceiling with NMOS halves four to eight times wider, which pushes the
  trip point toward the OTA's lower output limit at fast_hot (slew 11 V/ms to 25 V/ms, THD
  -39.5 dB to -48 dB there).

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
1.6 MOhm nulling resistor moves it below, and the worst margin of the four probe cases is now
70.9 deg at fast_hot.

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
so the passive corner moves the common-mode crossover by almost a factor of three. The fix is
open and falls to busnel_ccii's compensation.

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
