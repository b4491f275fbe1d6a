Busnel instrumentation amplifier
================================

Busnel is a differential amplifier of 20 dB for the electrodes of a wearable ECG patch, on IHP
SG13G2, drawing about 2.2 uW from +-0.35 V. Two current-feedback op-amps (CFOAs) follow the
electrodes at their Y inputs. Their X terminals are joined through R_G, so the differential
input appears across R_G as a current, which each CFOA copies into its own Z load and buffers
to an output. The gain is 2 R_Z / R_G, a ratio of rhigh resistors.

Each CFOA is a bulk-driven class-AB PMOS OTA, a CCII+ of two class-AB inverters and an NMOS
source follower. The OTA's inputs drive the n-wells of its input devices, whose gates sit at a
replica voltage that follows the input common mode. Sense pairs steer two cross-coupled sinks,
which hold the quiescent current low and give it back during large signals, so the amplifier
recovers from electrode steps at tens of nanoamperes. Busnel has no logic, so it has no logic
bench, flow or logic fault.

Block diagram
-------------

::

    electrode p -- 1k -- 51k||47n -- 100n --+-- inp -- Y1 +---------+ W1 -- outp -- 10 pF
                                            20M           |  CFOA 1 |
                                            |             +-X1---Z1-+
                                         residual/2          |    +-- divider to the rails
                                                          R_G/2
                                                             +-- cm -- R_G/4 -- 30 pF -- gnd
                                                          R_G/2   (cm also to the bias, vbg)
                                                             |
    electrode n -- 1k -- 51k||47n -- 100n --+-- inn -- Y2 +-X2---Z2-+
                                            20M           |  CFOA 2 | W2 -- outn -- 10 pF
                                            |             +---------+
                                        -residual/2                    +-- divider to the rails

The electrode model, the off-chip coupling and the 10 pF loads are the application's and stand
outside the cell ``busnel``. The core (the two CFOAs) is drawn by layout/core.py. The bias
block, R_G, its midpoint return and the Z dividers are schematic (doc/layout.rst).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - level
   * - inp, inn
     - input
     - electrode inputs, through off-chip 100 nF coupling with 20 MOhm returns
     - rest level set by the returns, less the input wells' leakage through them, which pulls both
       pins negative at 70 C
   * - outp, outn
     - output
     - follower outputs, differential output outp - outn
     - at zero residual about -18 mV at tt, -99 mV at slow_cold and +85 mV at fast_hot (one CFOA of
       model/offset.sp, schematic), each side moving by about five times the residual; 10 pF load each
   * - iref
     - input
     - bias reference, 20 nA into the pin
     - source impedance 1 GOhm parallel 1 pF, returned to vdd
   * - gnd
     - supply
     - return of the R_G midpoint's 30 pF
     - 0 V
   * - vdd, vss
     - supply
     - rails
     - +-0.35 V (+-0.325 V to +-0.4 V)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply, vdd and -vss
     - 0.325
     - 0.35
     - 0.4
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference current
     -
     - 20
     -
     - nA
   * - load on each output
     -
     - 10
     -
     - pF
   * - residual differential DC at the pins
     - -10
     - 0
     - 10
     - mV


Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/busnel.toml`` at ecdbcf6. The core is extracted
by Magic (capacitance only), and the bias block, the resistors and the well junctions of busnel_ia
are schematic. Min and max are over the three corners of the specification: tt (tt, +-0.35 V,
27 C), slow_cold (ss, +-0.325 V, 0 C, resistors and capacitors wcs) and fast_hot (ff, +-0.4 V,
70 C, bcs). Typ is tt. The loads are 10 pF on each output, and the inputs are driven through the
electrode model and the coupling above.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - differential gain
     - 100 Hz, residual 0 mV and 10 mV
     - 20.14
     - 20.17
     - 20.17
     - dB
     - extracted
   * - -3 dB bandwidth
     - residual 0 mV and 10 mV
     - 26.2
     - 47.7
     - 61.7
     - kHz
     - extracted
   * - input-referred noise
     - 0.5 Hz to 150 Hz, at the electrodes
     - 34.2
     - 34.2
     - 35.2
     - uVrms
     - extracted, .noise
   * - CMRR
     - 50 Hz, 1 V common mode at the electrodes, residual 0, 30 mismatch samples at tt (worst,
       mean)
     - 83.1
     - 89.8
     -
     - dB
     - extracted
   * - CMRR, +-0.325 V
     - the same at fast_hot
     - 64.2
     - 76.9
     -
     - dB
     - extracted
   * - THD
     - 15 mV peak at 100 Hz on 10 mV residual
     - -68.5
     - -68.5
     - -63.4
     - dB
     - extracted
   * - THD, +-0.325 V
     - fast_hot
     -
     -
     - -52.0
     - dB
     - extracted
   * - THD, 30 mismatch samples
     - tt, 70 C
     -
     -
     - -50.3
     - dB
     - extracted
   * - slew rate, rising
     - differential output, 10 % to 90 %, -25 mV to +25 mV at the pins
     - 29.4
     - 46.1
     - 51.3
     - V/ms
     - extracted
   * - slew rate, falling
     - differential output, 10 % to 90 %, +25 mV to -25 mV at the pins
     - 29.5
     - 46.1
     - 51.4
     - V/ms
     - extracted
   * - power at rest
     - tt, both rails, from a transient
     -
     - 2.19
     -
     - uW
     - extracted
   * - input offset, untrimmed
     - 30 mismatch samples at tt, mean -3 sigma and +3 sigma
     - -6.88
     - 0.33
     - 7.54
     - mV
     - extracted
   * - ECG record error
     - four beats, 50 mV of 50 Hz common mode, tt
     -
     - 2.31
     -
     - %
     - extracted
   * - ECG beat error
     - one beat, 20 mV common-mode step, 50 mV of 50 Hz, 10 mV residual
     - 2.43
     - 2.59
     - 3.12
     - %
     - extracted
   * - ECG beat error, +-0.325 V
     - fast_hot; one beat, 20 mV common-mode step, 50 mV of 50 Hz, 10 mV residual
     -
     -
     - 3.12
     - %
     - extracted
   * - phase margin, X loops and bias loops
     - residual 0 mV and 10 mV, differential and common mode
     - 48.6
     - 70.1
     -
     - deg
     - extracted
   * - phase margin, +-0.4 V
     - slow_cold
     - 63.8
     -
     -
     - deg
     - extracted
   * - start-up
     - supply ramps of 10 us and 10 ms, to every bias current and both outputs settled
     - 136
     - 254
     - 339
     - us
     - extracted

The rms errors of the ECG rows are taken against ten times the differential input at the pins.
Each output alone is slower on its falling edge, which the follower's sink sets.
The offset is a stretch row of the specification and gates nothing.

The CCII's own rows, from its block bench on the cell (schematic) in the same run:

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
   * - class AB ratio, peak drive over rest current of the X inverter
     - 0.25 V step of y
     - 4.22
     - 5.53
     - 5.53
     -
   * - class AB ratio, 30 mismatch samples
     - tt and fast_hot
     - 3.38
     - 4.74 (mean)
     -
     -
   * - Z offset current, 30 mismatch samples
     - tt and fast_hot
     - -4.6
     -
     - 3.4
     - nA
   * - worst bias copy error
     - against design currents
     - -6.7
     - -3.8
     -
     - %
   * - d(vbg)/d(cm)
     - fast_hot, +-0.325 V, cm -60 mV to +60 mV
     - 0.973
     -
     -
     -


Application figures
-------------------

These figures come from benches of their own (benches/psrr.sp, cm_range.sp, out_range.sp,
recovery.sp and idle.sp), which ``make integrator`` runs with ``signoff sim``. No row gates
them. Each simulates the whole amplifier with the core extracted behind the fixture, except the
per-block currents, which come from a schematic copy. The table is from the runs of ``make
integrator`` at ecdbcf6.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - PSRR, vdd, 50 Hz
     - 30 mismatch samples at tt, worst (mean)
     - 68.5 (81.8)
     -
     -
     - dB
   * - PSRR, vdd, 1 kHz
     - the same
     - 55.2 (67.4)
     -
     -
     - dB
   * - PSRR, vss, 50 Hz
     - the same
     - 69.3 (82.8)
     -
     -
     - dB
   * - PSRR, vss, 1 kHz
     - the same
     - 54.9 (67.0)
     -
     -
     - dB
   * - PSRR, vdd, 50 Hz and 1 kHz
     - 10 mV residual, no mismatch
     - 68.3, 74.5
     - 68.3, 73.5
     - 69.1, 74.3
     - dB
   * - PSRR, vss, 50 Hz and 1 kHz
     - 10 mV residual, no mismatch
     - 67.1, 73.7
     - 66.9, 70.6
     - 68.1, 78.5
     - dB
   * - input common-mode range
     - DC at the pins, gain within 19.5 dB to 20.5 dB
     - -240 to 238
     - -216 to 151
     - not measured
     - mV
   * - largest residual DC
     - differential DC at the pins, gain within 19.5 dB to 20.5 dB
     - 37.1
     - 31.3
     - not measured
     - mV
   * - output range at 1 % THD, outp
     - excursion from rest, 100 Hz, 10 mV residual
     - 162
     - 145
     - 172
     - mV
   * - output range at 1 % THD, outn
     - the same
     - 175
     - 124
     - 181
     - mV
   * - recovery from a 100 mV electrode step
     - to within 1 % (10 mV at the output)
     - 9.26
     - 9.26
     - 9.17
     - s
   * - the coupling network alone
     - ten times the pins' own voltage, same band
     - 9.23
     - 9.23
     - 9.13
     - s
   * - time out of the linear range
     - after the same step
     - 1.72
     - 2.00
     - 1.64
     - s
   * - idle current from vdd
     - whole amplifier, extracted
     - 3107
     - 3055
     - 3150
     - nA
   * - per OTA, CCII, buffer
     - schematic copy, each block's own branch
     - 852, 303, 289
     - 846, 302, 289
     - 841, 301, 280
     - nA
   * - bias block, dividers, reference
     - the same
     - 89, 130, 20
     - 89, 90, 20
     - 88, 218, 20
     - nA

PSRR is the differential gain over the differential output per volt of ripple on one rail. The
Z dividers return to the rails, so ripple reaches the output in proportion to the two sides'
difference, and a die without mismatch at zero residual shows only the drawn core's asymmetry
(above 125 dB), which is why the table gives the mismatch samples and the 10 mV residual. The
common-mode range is found by moving the reference of both 20 MOhm returns, because the coupling
blocks the electrodes' DC, and by the gain alone (CMRR and THD at its ends are not judged). At
fast_hot the run gave no figures, because the operating point of one step of the common-mode
sweep (-264 mV) did not converge, and a run with a simulator error is void. The
recovery is set by the coupling's 2 s time constant, to which the amplifier adds 34 ms to 39 ms.
Start-up is in the electrical characteristics (339 us at most).

Model
-----

model/busnel.py is a small-signal model of the amplifier, and model/bench.py is its command
bench (``model`` in signoff/busnel.toml). At each corner the bench runs the block benches of
model/ on the cells (the OTA, the CCII, the buffer, the bias and the passives), each with its
bias lines held at the bias block's levels, as they stand in differential mode. The extracted
core's wiring capacitance of the first CFOA is read from the netlist that signoff supplies and
placed on the same nodes of the blocks under test, and the wiring of g, x and z is added to the
model's node capacitances. The bench then runs the whole amplifier with the core extracted at
the same corner and residual (0 mV) and compares the two.

The differential gain is

    A_d(s) = (2 Z_Z(s) / R_G) alpha(s) beta(s) A_buf(s)

with Z_Z the Z divider in parallel with r_z and C_Z, and alpha(s) = T(s) / (1 + T(s)) the closed
Y-to-X loop of the OTA and the X inverter,

    T(s) = Gm(s) (gm_X(s) - a) / (Y_X Y_g + a (Y_X + Y_g + gm_X(s))),   a = s C_c / (1 + s R_null C_c)

where Y_g = G_o + s C_g + s C_gz (1 + gm_Z Z_Z) is the g node with the Z inverter's gate-drain
Miller term, Y_X = 2/R_G + g_x + G_in + s C_X + s C_xz (1 - K_zx) the x node loaded by R_G in
differential mode, Gm(s) the OTA's transconductance with its mirror pole, and gm_X(s) the X
inverter's transconductance, which rises above the corner of the NMOS gates' coupling.
beta(s) = gm_Z (Y_X + a) / ((gm_X - a) 2/R_G) carries the zero of the Miller current. The
common-mode path uses the R_G midpoint's return (R_G/4 in series with 30 pF).

The model's figures beside the transistors' at each corner, from ``signoff sim`` of the bench
``model`` at ecdbcf6:

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - slow_cold
     - fast_hot
   * - gain at 100 Hz (dB)
     - model
     - 20.17
     - 20.15
     - 20.17
   * -
     - extracted
     - 20.17
     - 20.15
     - 20.16
   * - -3 dB bandwidth (kHz)
     - model
     - 46.0
     - 63.3
     - 26.7
   * -
     - extracted
     - 48.2
     - 61.7
     - 26.9
   * - bandwidth error (%, at most 15)
     - model against extracted
     - 4.7
     - 2.6
     - 0.9
   * - input noise, 0.5 Hz to 150 Hz (uVrms)
     - model
     - 34.14
     - 34.31
     - 35.14
   * -
     - extracted
     - 34.15
     - 34.33
     - 35.16
   * - CMRR at 50 Hz on the worst of 30 samples (dB)
     - model
     - 81.7
     - 78.0
     - 65.0
   * -
     - extracted
     - 83.1
     - 77.8
     - 87.0
   * - worst CMRR sample
     -
     - 2
     - 10
     - 1
   * - offset sigma, two sides (mV)
     - model
     - 2.85
     - 2.82
     - 2.90
   * - power at rest (uW)
     - model, block currents
     - 2.10
     - 1.94
     - 2.36
   * - alpha, beta at 100 Hz
     - model
     - 0.9987, 1.0008
     - 0.9991, 1.0012
     - 0.9967, 1.0006

The model's noise adds the two CFOAs' input-referred densities from ``.noise`` of one CFOA
(model/noise.sp) and the thermal noise of the electrode model and the 20 MOhm returns, referred
to the electrodes through the coupling. Its offset sigma is one CFOA's output shift over 30
mismatch samples of model/offset.sp, referred to the input and taken twice in power for the two
sides. The transistors' offset row gives a sigma of 2.40 mV (mean 0.33 mV, three sigma 7.21 mV),
so the model's figure is about a fifth high. Power is the rails times the block benches' supply
currents. It leaves out the 20 nA reference and the dividers' current, and reads 4 % under the
power row at tt.

The model's CMRR takes each side's alpha and its transimpedance (beta Z_Z A_buf) from the
differential drive of the whole amplifier on the worst CMRR sample, which the bench finds
itself over 30 samples at the corner, and predicts the common-mode output from them through the
R_G midpoint's return. It reads 1.5 dB under the transistors at tt, 0.2 dB over them at
slow_cold and 22 dB under them at fast_hot. The model leaves out each
side's own mismatch of the x node's conductance (the X inverter's output and the OTA's input),
whose common-mode current the Z inverter copies, and on a given die that term can cancel part of
the alpha term. The model's CMRR is therefore an estimate, and the CMRR rows are judged on the
transistors alone.

Ten-second ECG record
~~~~~~~~~~~~~~~~~~~~~

tests/cases/ecg_model_record.txt is a seeded record (tests/cases/ecg_model_record.py, seed
2718): eleven beats at about 70 a minute with 1 mV R waves, baseline wander of 0.4 mV, 0.2 mV and
0.1 mV at 0.15 Hz, 0.33 Hz and 0.5 Hz, and 50 mV peak of 50 Hz common mode. The model passes it
through the fixture, with the second electrode 20 % off the first (61.2 kOhm parallel 39.2 nF),
and through the amplifier, whose differential path is A_d(s) and whose common-mode path is the
worst sample's sides at 50 Hz. The figures are taken after 0.5 s against ten times the
differential input at the pins:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - rms error (%)
     - 2.15
     - 2.11
     - 6.28
   * - 50 Hz residual at the output, referred to the input (uV)
     - 3.9
     - 6.0
     - 28.4
   * - gain on the R waves
     - 10.20
     - 10.17
     - 10.21

The R-wave gain is 10.2, the amplifier's own gain of 20.17 dB. At tt and slow_cold the rms error
is mostly that 2 % of gain above ten. At fast_hot the 50 Hz residual, which the electrode
imbalance and the worst sample's sides leave, adds to it, because the model's CMRR on that
sample is 65 dB. The transistors' four-beat record at tt gives 2.31 % (ECG record error above).

Typical curves
--------------

The curves are drawn by doc/plots.py from the runs of ``make datasheet`` at ecdbcf6, which runs
the ac, noise, thd, slew and ecg benches with the core extracted, the ac bench on the schematic
core, and the model bench, at tt, slow_cold and fast_hot.

.. image:: img/gain.png

Differential gain at residual 0 mV: extracted core (solid), schematic core with no wire load
(dashed) and model (dotted). The -3 dB points are 48.2 kHz, 61.7 kHz and 26.9 kHz extracted,
65.1 kHz, 90.1 kHz and 29.9 kHz on the schematic, and 46.0 kHz, 63.3 kHz and 26.7 kHz in the
model, at tt, slow_cold and fast_hot.

.. image:: img/noise.png

Input-referred noise density at the electrodes, extracted: 4.43 uV/rtHz, 4.46 uV/rtHz and
4.54 uV/rtHz at 10 Hz at tt, slow_cold and fast_hot. The OTAs' input pairs and mirrors give most
of it (93.6 % of the power at tt in ``make noise-shares`` at 4b4d00b, schematic).

.. image:: img/thd.png

Spectrum of the differential output for 15 mV peak at 100 Hz on 10 mV of residual, extracted,
relative to the fundamental: THD -68.5 dB, -64.1 dB and -63.4 dB at tt, slow_cold and fast_hot.

.. image:: img/step.png

Step response of the slew bench, -25 mV to +25 mV at the pins and back, extracted. The 10 % to
90 % times are 8.8 us, 7.9 us and 13.8 us on both edges at tt, slow_cold and fast_hot.

.. image:: img/ecg.png

Above, the model's ten-second record at tt, judged after the ecg bench's settling time of 50 ms
(2.13 %; the model bench judges it after 0.5 s and gives 2.15 %). Below, the transistors' four
beats at tt with the core extracted (2.31 %). Each output is drawn against ten times its
differential input at the pins.

Layout
------

.. image:: img/core.png

The core is 497.7 um by 156.0 um (77638 um2) with 5.43 pF of extracted wiring capacitance over
all nets. ``signoff run signoff/core.toml`` at ecdbcf6 passes: zero DRC errors, an LVS match, and
the project's own rule measurements of layout/rules.py (8.6 um at most from N+ to a substrate
tie, no wide metal line with a neighbour inside its spacing window). doc/layout.rst describes the
floorplan and the matching.

Verification
------------

Every figure above is from a run named beside it. ``signoff run --only faults`` at ecdbcf6
planted four circuit faults in copies of the project and saw each fail its row: the Miller
capacitor shorted (stability, 6.2 deg at slow_cold), its nulling resistor wired to z (slew,
5.9 V/ms at slow_cold), and the Z inverter drawn at half the X inverter's width, which fails the
transistors' gain and the model's gain alike (14.42 dB on each at slow_cold, 14.42 dB to
14.52 dB over the corners, with the core rebuilt from the patched layout script). A layout
fault, a sense device drawn in the other input's well, fails LVS in core.toml at ecdbcf6. Not run on this revision: the crossings
of doc/crossings.rst (last run before the core was drawn) and ``make thd-mismatch`` (last run at
13029de).
