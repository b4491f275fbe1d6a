Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete
cases through it by hand (headroom, range, stability and start-up at the worst corner, budgets
and bench definitions). Two further cases came from a second reading of the plan, and one
revised architecture was read again against the specification after the changes listed at the
end. The table keeps each failing case, its severity, the fix now in the design (or the reason
for none) and the bench or run that covers it. Figures in the last column are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Common-mode X loop at slow_cold. R_G carries no current, X sees only the inverter's output
       resistance and the well capacitance, and the loop is two integrators with negative margin.
     - block stops working
     - R_G midpoint returned to ground through R_G/4 and 30 pF, one Miller capacitor with an
       rhigh nulling resistor for both modes.
     - ``loop`` common-mode cases at every corner, ``beat`` (20 mV common-mode step), ``startup``
   * - R2
     - Differential crossover budgeted with R_G instead of R_G/2, half the slew at slow_cold.
     - fails slew and bandwidth
     - Inverter stage gain taken as gm_X R_G/2.
     - ``ac`` and ``slew`` at slow_cold
   * - R3
     - Rail-biased inverter current spreads from about 30 nA (slow_cold) to 0.65 uA (fast_hot), so
       the gate drive runs out cold and the Z resistance collapses hot.
     - fails THD and gain
     - Self-cascoded inverters, and a 240 nA header on each PMOS side that only acts at
       fast_hot.
     - ``block_ccii`` (drive, beta, r_z) and ``thd``, ``ac`` at every corner
   * - R4
     - With a fixed input gate, the body factor changes with the well voltage and CMRR follows
       the offset.
     - fails CMRR
     - vbg from a replica of the input device that follows cm.
     - ``cmrr`` on 30 samples, ``block_ccii`` offset and alpha at two common-mode levels
   * - R5
     - Mirror mismatch referred to the bulk input by about 4.4 gives 18 mV at three sigma.
     - fails the offset stretch row
     - NMOS loads of 200 um2, PMOS output mirror of 480 um2, input devices of 500 um2.
     - ``offset`` on 30 samples (stretch)
   * - R6
     - A fixed residual in the fixture moves the offset bench's mean and the slew step.
     - benches measure the wrong thing
     - Residual is a fixture parameter: 0 for offset and cmrr, 10 mV for thd, slew and the ECG
       benches, both for ac and loop.
     - the benches themselves
   * - R7, R13
     - A model without the X-loop pole and the Miller multiplication misses the bandwidth by far
       more than 15 %.
     - fails the model row
     - Not built yet: the model comes later, with T(s) of the two-stage Miller loop.
     - ``model`` (pending)
   * - R8, R14
     - At fast_hot the inverter gain rises and the crossovers move toward the OTA mirror poles.
     - weakens margin at fast_hot
     - Miller capacitor sets both crossovers, OTA branches at 120 nA, nulling resistor 1.6 MOhm.
     - ``loop`` at fast_hot
   * - R9
     - Breaking one loop while the other stays closed shows neither mode.
     - hides R1
     - Both loops broken at the OTA input with 0 V probes, driven in antiphase and in phase.
     - ``loop``, and the planted fault that shorts the Miller capacitor must fail ``stability``
   * - R10
     - The Z node carries the difference of the two inverters' quiescent currents, which grows
       with the inverter current.
     - Z clips on a mismatched die
     - Inverter devices sized for matching, R_Z kept near 2.5 MOhm.
     - project row ``ccii_zos`` (every sample within 15 nA at tt and fast_hot)
   * - R11
     - The inverters' flicker current reaches Z without loop suppression.
     - fails noise at fast_hot
     - Inverter devices sized for it, and the header cascodes the PMOS side at fast_hot.
     - ``noise`` at every corner, which also prints the inverters' share
   * - R12
     - Z runs out of range at fast_hot when THD drives it by 127 mV on 10 mV of residual.
     - fails THD at fast_hot
     - Z loads return near +41 mV, and the header at fast_hot.
     - ``thd`` at every corner; ``thd`` on 30 samples at slow_cold and fast_hot, run outside CI
   * - R15
     - An NMOS level shifter for vbg does not track the PMOS threshold.
     - common-mode window about 46 mV at sf and fs
     - PMOS replica of the input device.
     - ``beat`` at the sf and fs crossings (not run yet)
   * - C1
     - The replica's source was held one tail drop below vdd, so when cm rises by 50 mV the input
       devices' source-to-well voltage changes by the full 50 mV.
     - fails CMRR
     - A wide PMOS follower with gate and well on cm sets the replica's source, so vbg and the
       OTA's common source move with cm.
     - ``block_bias`` slopes (0.988 to 1.010), ``cmrr`` on 30 samples
   * - C2
     - A shared zref divider has about 2.5 MOhm of source resistance, so equal Z offsets of both
       CFOAs move both Z nodes by their sum, which the offset bench cannot see.
     - THD on ordinary dies
     - Each Z node has its own divider to the rails (Thevenin 10.6 units near +41 mV).
     - ``ccii_zos``, ``thd`` on 30 samples at fast_hot, run outside CI

Review of the revised architecture
----------------------------------

The changes read again against the specification were the header on each inverter's PMOS
side, the follower-driven replica for vbg, the per-side Z dividers, the OTA currents and the
buffer gain absorbed in the Z divider. That reading ran short simulations of its own at
crossings of the specification's ranges. It confirmed the first four changes at the three
corners and over six crossings (gain 19.85 dB to 20.10 dB, worst phase margin 59 deg, noise at
most 46 uVrms, start-up within 63 us) and found the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - At 70 C with the rails at +-0.325 V or +-0.35 V the inverters lose compliance. At ff,
       +-0.325 V, 70 C (bcs) the lower NMOS pair, near an inversion coefficient of 5, holds its
       drain 0.2 V above vss, so the Z inverter leaves saturation below Z of about -0.06 V and the
       PMOS side above +0.13 V. THD is -36.9 dB and the beat error 10.5 %. At tt, 70 C, THD falls
       under -40 dB on some mismatch samples.
     - fails THD and function at crossings
     - Mended with D1 and D2 below: rest current from the reference, NMOS self-cascode at
       48:1, Z dividers centred at 8 mV. THD -52.1 dB and beat error 2.90 % at fast_hot on
       +-0.325 V, -52.1 dB on the worst of 30 samples at tt, 70 C.
     - project rows ``thd_hot_low``, ``function_hot_low`` and ``thd_hot_mismatch``
   * - F2
     - At ff, +-0.325 V, 70 C the forward bias V_fwd is about -20 mV, so vbg sits only 67 mV
       above vss at cm = 0 and the replica's sink leaves saturation below cm = -50 mV; vbg then
       stops following cm. The crossings showed the same at ss and tt on +-0.325 V and 70 C.
     - weakens CMRR at large common mode
     - Input devices at a quarter of the density at equal area, the follower at twice its
       density and the replica at twice the input devices' density, so vbg sits about 50 mV
       higher when hot while the OTA's common source stays where it was. The least slope is
       0.974 at ``ff_325_hot``, against 0.527 before.
     - project row ``vbg_tracking`` (fast_hot on +-0.325 V), ``block_bias`` at the three corners
       and eleven crossings, ``loop`` vbg cases

The same reading noted that power at tt rises to 3.07 uW at +-0.4 V (3.28 uW at 70 C). The
power row is judged at the typical corner, +-0.35 V and 27 C, where it was 2.33 uW. The Z
dividers of R12 and C2 have since moved from +41 mV to +8 mV (see D1), and the headers of R3,
R11 and R12 were removed (see D2).

Review of the first cut
-----------------------

The landed first cut was read with its run logs, one operating point was taken at each corner,
and the row benches were run once at twelve crossings. The cases below were found, and each
has its fix and the run that covers it. Figures in the last column are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - At ff, +-0.325 V, 70 C (bcs) THD was -36.9 dB and the beat error 10.5 %, and 5 of 30
       mismatch samples at tt, 70 C gave THD above -40 dB (worst -38.0 dB). At the +25 mV peak
       z2 sat 236 mV above vss while the lower NMOS pair (251 nA) held its drain 217 mV above
       vss, so the drain-side device had 19 mV against a V_DSsat of 125 mV.
     - fails THD and function at crossings
     - The inverters' rest current comes from the reference (140 nA at every corner), the
       NMOS self-cascode has a 48:1 ratio for r_z, and the Z dividers are centred at 8 mV.
     - project rows ``thd_hot_low``, ``function_hot_low`` and ``thd_hot_mismatch`` (30
       samples at tt, 70 C), ``make crossings``
   * - D2
     - At fast_hot each PMOS header was saturated and fixed the inverter current at 270 nA,
       which was also the most that the pull-up could give, so the CCII was class A (gm_X 2.3
       uS to 2.9 uS, alpha 0.983). At tt the header's ceiling was about twice the rest current.
     - CCII not class AB, slew by small-signal settling
     - Headers removed. The NMOS gates of both inverters share a quasi-floating node, coupled
       from g by 1 pF and held at a replica finger's gate through a MOS pass device in weak
       inversion, so the rest current is set by the reference and neither half has a ceiling.
     - ``block_ccii`` rest currents and pull-up and pull-down currents, project row
       ``ccii_class_ab`` (ratio at least 3 at every corner)
   * - D3
     - At ss, +-0.4 V, 0 C with wcs rhigh the common-mode X loop had 42.8 deg of phase margin
       (crossover 254 kHz, gain margin 5.9 dB), because the inverters drew 122 nA to 137 nA
       there against 23 nA to 38 nA at slow_cold.
     - fails stability at a crossing
     - The rest current no longer follows the supply, and the OTA's mirrors were resized with
       the Miller capacitor held at 1.9 pF.
     - project row ``stability_cold_high`` (slow_cold at +-0.4 V), ``loop`` at every crossing
   * - D4
     - At fast_hot the wide-swing reference leaves saturation (xnr at 84 mV of V_DS against a
       V_DSsat of 124 mV, its cascode at 8 mV) and the OTA's NMOS diodes sit at 56 mV. The
       copies run high, the buffer sink up to 426 nA against 300 nA, the OTA tail up to 684 nA
       against 600 nA and the OTA's cascoded copies at 182 nA against 148 nA.
     - bias currents up to 42 % high
     - The reference unit's drain is held at vbp by a small amplifier, the PMOS diode is a plain
       diode, the cascode targets are near 6 kT/q and 4.6 kT/q, and the OTA's NMOS diodes are
       at w/l 0.2 and 100 um2.
     - ``block_bias`` margins and copy errors, project row ``bias_copy`` (worst -5.1 % at
       fast_hot); ``noise``, ``offset`` and ``loop`` for the OTA change
   * - D5
     - The vbg replica loop (cm follower, replica sink and the input gates behind xri) is a
       feedback loop whose margin no bench measured. It had 4 deg to 12 deg before xri.
     - vbg may ring or oscillate
     - The follower drain and the replica sink's gates are the ports fd and fg, joined in
       busnel_ia and opened by a Tian probe in the loop bench at -50 mV, 0 and +50 mV of common
       mode.
     - ``loop`` cases vbg_cm_m50mv, vbg_cm_0mv and vbg_cm_p50mv under the locked stability row
       (66.1 deg to 73.3 deg), ``startup`` for vbg against cm
   * - D6
     - The buffer's follower sits in an isolated p-well with its bulk on its output, but the
       schematic had no isolation junction, so the capacitance from each output to vdd was
       not simulated.
     - optimistic slew and bandwidth
     - One isolbox in busnel_buffer, sized for the drawn 28-finger follower at 43.3 um by
       14.6 um, 0.47 pF from out to vdd at tt. Rising slew at tt falls from 62.4 V/ms to
       60.3 V/ms.
     - ``block_buffer`` and ``slew`` at the three corners, ``make crossings``
   * - D7
     - The pending list said "THD on mismatch samples at tt, 70 C under -40 dB", which reads as
       met. The failure notes gave the worst margin as 70.9 deg where the run gave 65.5 deg.
       Three size comments disagreed with the operating point (xpxa, xsink, the header).
     - documents that the runs do not bear out
     - The wording and figures were corrected, and each comment's figure was read from the
       operating point at tt.
     - the documents and cells themselves
   * - D8
     - The ngspice tests in tests/test_measure.py and tests/test_ecg.py were skipped on a
       machine without ngspice, so pytest passed without running them.
     - a check passes unrun
     - The tests fail when ngspice is missing, and their ngspice runs have no time limit.
     - ``python3 -m pytest -q tests``, which fails three tests with ngspice off the PATH

Review of the changed design
----------------------------

The changed cells and benches were read afresh against the specification by a reader that had
not worked on them, who ran short simulations of its own at the corners and crossings and
stopped at five findings. No binding row failed in those runs. Each finding was repaired before
this revision, and the last column names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - With the OTA's NMOS mirrors cut to 64 um2 for the common-mode margin, the offset over
       30 samples at tt was -10.8 mV to 11.7 mV against 10 mV, and the notes still gave the
       earlier size and figure.
     - stretch row missed and not written down
     - The sense diodes and cross-coupled sinks, which led the offset, are at 98 um2 and 78 um2.
       The offset is -8.9 mV to 8.5 mV, and the notes give the sizes as built.
     - ``offset`` (stretch) in ``signoff run``
   * - V2
     - The class AB row reads a peak. After a 0.25 V step of y at fast_hot the pull-down falls
       from 526 nA to 142 nA within 200 us, as gn returns to the replica, and on 30 samples the
       peak ratio falls to 3.08.
     - row overstates the drive
     - The row is worded as the drive on fast edges, the bench also prints the drive held at
       the end of each step (143 nA down at fast_hot against 139 nA of rest current), and a
       second row holds the ratio on 30 samples at tt and fast_hot. In the ECG band the
       pull-down is class A by design, and 140 nA of rest current covers the largest in-band X
       current with margin.
     - rows ``ccii_class_ab`` and ``ccii_class_ab_mismatch`` (3.18 at fast_hot, sample 14)
   * - V3
     - No bench showed the stability of the bias reference's amplifier loop.
     - a required stability check missing
     - The amplifier's input is the port ri of busnel_bias, joined to iref in busnel_ia and
       opened by a Tian probe in the loop bench.
     - ``loop`` case reference under the locked stability row, 75.0 deg to 81.7 deg at tt,
       fast_hot and ``ff_400_cold_bcs``
   * - V4
     - The pending list still held thd_hot_low and function_hot_low as unmet although both
       passed, so a regression would not have failed CI, and the crossings table and F1 came
       from the previous design.
     - met rows not gated
     - Both rows and the crossings entry left the pending list, the crossings were run again
       and the table regenerated, and F1 gives its outcome.
     - ``signoff run``, ``make crossings``
   * - V5
     - After the Z dividers moved to +8 mV, the cell comment still gave 41 mV, and block_bias
       drove the buffer and block_ota held Z at the old level, where the sink's copy error
       reads -5.1 % instead of -6.7 % at fast_hot.
     - benches measure another operating point
     - Comments and both benches follow the divider.
     - ``bias_copy`` (-6.7 % at fast_hot), ``block_ota``

Cases found at crossings of the drawn design
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - CMRR at ff, +-0.325 V, 70 C: 53.3 dB on sample 15, extracted.
     - fails CMRR
     - OTA NMOS diodes, copies and sinks at more W/L, so the input pairs keep V_DS.
     - row ``cmrr_hot_low`` (64.2 dB)
