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
     - rest level set by the returns, within +-5 mV of ground (residual up to 10 mV differential)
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

The figures below come from ``signoff run signoff/busnel.toml`` of .ci/run in a clean clone at
cadd16e, which signed off (SIGNOFF PASS). The core is extracted by Magic (capacitance only), and
the bias block, the resistors and the well junctions of busnel_ia are schematic. Min and max are
over the three corners of the specification: tt (tt, +-0.35 V, 27 C), slow_cold (ss, +-0.325 V,
0 C, resistors and capacitors wcs) and fast_hot (ff, +-0.4 V, 70 C, bcs). Typ is tt. The loads
are 10 pF on each output, and the inputs are driven through the electrode model and the coupling
above.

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
     - 26.6
     - 48.3
     - 62.3
     - kHz
     - extracted
   * - input-referred noise
     - 0.5 Hz to 150 Hz, at the electrodes
     - 34.4
     - 34.4
     - 35.5
     - uVrms
     - extracted, .noise
   * - CMRR
     - 50 Hz, 30 mismatch samples at tt (worst, mean)
     - 80.2
     - 88.0
     -
     - dB
     - extracted
   * - THD
     - 15 mV peak at 100 Hz on 10 mV residual
     - -68.5
     - -68.5
     - -63.6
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
     - -53.7
     - dB
     - extracted
   * - slew rate, rising
     - -25 mV to +25 mV at the pins
     - 30.0
     - 46.5
     - 51.6
     - V/ms
     - extracted
   * - slew rate, falling
     - +25 mV to -25 mV at the pins
     - 30.1
     - 46.7
     - 51.6
     - V/ms
     - extracted
   * - power at rest
     - tt, both rails, from a transient
     -
     - 2.18
     -
     - uW
     - extracted
   * - input offset, untrimmed
     - 30 mismatch samples at tt, mean -3 sigma and +3 sigma
     - -6.74
     - 0.08
     - 6.91
     - mV
     - extracted
   * - ECG record error
     - four beats, 50 mV of 50 Hz common mode, tt
     -
     - 2.32
     -
     - %
     - extracted
   * - ECG beat error
     - one beat with a common-mode step
     - 2.43
     - 2.60
     - 3.14
     - %
     - extracted
   * - ECG beat error, +-0.325 V
     - fast_hot
     -
     -
     - 3.72
     - %
     - extracted
   * - phase margin, X loops and bias loops
     - residual 0 mV and 10 mV, differential and common mode
     - 48.1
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
     - 255
     - 339
     - us
     - extracted

The rms errors of the ECG rows are taken against ten times the differential input at the pins.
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
     - 4.16
     - 5.46
     - 5.46
     -
   * - class AB ratio, 30 mismatch samples
     - tt and fast_hot
     - 3.31
     - 4.69 (mean)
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
per-block currents, which come from a schematic copy. The table is from ``make integrator`` at
cadd16e.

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
     - 72.1 (81.6)
     -
     -
     - dB
   * - PSRR, vdd, 1 kHz
     - the same
     - 54.4 (64.4)
     -
     -
     - dB
   * - PSRR, vss, 50 Hz
     - the same
     - 71.4 (80.5)
     -
     -
     - dB
   * - PSRR, vss, 1 kHz
     - the same
     - 54.1 (64.7)
     -
     -
     - dB
   * - PSRR, vdd, 50 Hz and 1 kHz
     - 10 mV residual, no mismatch
     - 68.3, 74.5
     - 68.3, 73.5
     - 69.1, 74.5
     - dB
   * - PSRR, vss, 50 Hz and 1 kHz
     - 10 mV residual, no mismatch
     - 67.1, 73.6
     - 66.9, 70.5
     - 68.1, 78.8
     - dB
   * - input common-mode range
     - DC at the pins, gain within 19.5 dB to 20.5 dB
     - -241 to 238
     - -216 to 151
     - -302 to 280
     - mV
   * - largest residual DC
     - differential DC at the pins, gain within 19.5 dB to 20.5 dB
     - 37.1
     - 31.3
     - 39.3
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
     - 1.63
     - s
   * - idle current from vdd
     - whole amplifier, extracted
     - 3095
     - 3045
     - 3139
     - nA
   * - per OTA, CCII, buffer
     - schematic copy, each block's own branch
     - 846, 303, 289
     - 841, 302, 289
     - 836, 301, 280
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
(above 140 dB), which is why the table gives the mismatch samples and the 10 mV residual. The
common-mode range is found by moving the reference of both 20 MOhm returns, because the coupling
blocks the electrodes' DC, and by the gain alone (CMRR and THD at its ends are not judged). The
recovery is set by the coupling's 2 s time constant, to which the amplifier adds 35 ms to 40 ms.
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

The model's figures beside the transistors' at each corner, from the same run (bench ``model``):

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
     - 46.7
     - 64.2
     - 27.2
   * -
     - extracted
     - 48.9
     - 62.3
     - 27.4
   * - bandwidth error (%, at most 15)
     - model against extracted
     - 4.5
     - 3.1
     - 0.9
   * - input noise, 0.5 Hz to 150 Hz (uVrms)
     - model
     - 34.39
     - 34.55
     - 35.43
   * -
     - extracted
     - 34.41
     - 34.57
     - 35.46
   * - CMRR at 50 Hz on the worst of 30 samples (dB)
     - model
     - 69.0
     - 70.2
     - 70.3
   * -
     - extracted
     - 80.2
     - 75.6
     - 80.8
   * - worst CMRR sample
     -
     - 26
     - 26
     - 30
   * - offset sigma, two sides (mV)
     - model
     - 2.90
     - 2.87
     - 2.97
   * - power at rest (uW)
     - model, block currents
     - 2.09
     - 1.93
     - 2.36
   * - alpha, beta at 100 Hz
     - model
     - 0.9988, 1.0008
     - 0.9992, 1.0012
     - 0.9969, 1.0006

The model's noise adds the two CFOAs' input-referred densities from ``.noise`` of one CFOA
(model/noise.sp) and the thermal noise of the electrode model and the 20 MOhm returns, referred
to the electrodes through the coupling. Its offset sigma is one CFOA's output shift over 30
mismatch samples of model/offset.sp, referred to the input and taken twice in power for the two
sides. The transistors' offset row gives a sigma of 2.28 mV (mean 0.08 mV, three sigma 6.83 mV),
so the model's figure is about a quarter high. Power is the rails times the block benches' supply
currents. It leaves out the 20 nA reference and the dividers' current, and reads 4 % under the
power row at tt.

The model's CMRR takes each side's alpha and its transimpedance (beta Z_Z A_buf) from the
differential drive of the whole amplifier on the worst CMRR sample, which the bench finds
itself over 30 samples at the corner, and predicts the common-mode output from them through the
R_G midpoint's return. It reads 5 dB to 11 dB under the transistors. The model leaves out each
side's own mismatch of the x node's conductance (the X inverter's output and the OTA's input),
whose common-mode current the Z inverter copies, and on a given die that term can cancel part of
the alpha term. The model's CMRR is therefore a pessimistic estimate, and the CMRR row is judged
on the transistors alone.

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
     - 4.27
     - 3.66
     - 3.70
   * - 50 Hz residual at the output, referred to the input (uV)
     - 17.9
     - 15.5
     - 14.9
   * - gain on the R waves
     - 10.21
     - 10.18
     - 10.19

The R-wave gain is 10.2, the amplifier's own gain of 20.17 dB. The rms error is that 2 % of gain
above ten and the 50 Hz residual, which the electrode imbalance and the worst sample's sides
leave. The transistors' four-beat record at tt gives 2.32 % (ECG record error
above).

Typical curves
--------------

The curves are drawn by doc/plots.py from the runs of ``make datasheet`` at cadd16e, which runs
the ac, noise, thd, slew and ecg benches with the core extracted, the ac bench on the schematic
core, and the model bench, at tt, slow_cold and fast_hot.

.. image:: img/gain.png

Differential gain at residual 0 mV: extracted core (solid), schematic core with no wire load
(dashed) and model (dotted). The -3 dB points are 48.9 kHz, 62.3 kHz and 27.4 kHz extracted,
65.9 kHz, 90.9 kHz and 30.5 kHz on the schematic, and 46.7 kHz, 64.2 kHz and 27.2 kHz in the
model, at tt, slow_cold and fast_hot.

.. image:: img/noise.png

Input-referred noise density at the electrodes, extracted: 4.46 uV/rtHz, 4.50 uV/rtHz and
4.58 uV/rtHz at 10 Hz at tt, slow_cold and fast_hot. The OTAs' input pairs and mirrors give most
of it (93.6 % of the power at tt in ``make noise-shares`` at 4b4d00b, schematic).

.. image:: img/thd.png

Spectrum of the differential output for 15 mV peak at 100 Hz on 10 mV of residual, extracted,
relative to the fundamental: THD -68.5 dB, -64.1 dB and -63.6 dB at tt, slow_cold and fast_hot.

.. image:: img/step.png

Step response of the slew bench, -25 mV to +25 mV at the pins and back, extracted. The 10 % to
90 % times are 8.7 us, 7.9 us and 13.5 us on both edges at tt, slow_cold and fast_hot.

.. image:: img/ecg.png

Above, the model's ten-second record at tt, judged after the ecg bench's settling time of 50 ms
(4.05 %; the model bench judges it after 0.5 s and gives 4.27 %). Below, the transistors' four
beats at tt with the core extracted (2.32 %). Each output is drawn against ten times its
differential input at the pins.

Layout
------

.. image:: img/core.png

The core is 506.7 um by 153.8 um (77902 um2) with 5.44 pF of extracted wiring capacitance over
all nets. ``signoff run signoff/core.toml`` at cadd16e passes: zero DRC errors, an LVS match, and
the project's own rule measurements of layout/rules.py (8.6 um at most from N+ to a substrate
tie, no wide metal line with a neighbour inside its spacing window). doc/layout.rst describes the
floorplan and the matching.

Verification
------------

Every figure above is from a run named beside it. The CI run at cadd16e also planted four circuit
faults in copies of the project and saw each fail its row: the Miller capacitor shorted
(stability, 5.9 deg at slow_cold), its nulling resistor wired to z (slew, 5.9 V/ms at
slow_cold), and the Z inverter drawn at half the X inverter's width, which fails the transistors'
gain and the model's gain alike (14.42 dB on each at slow_cold, 14.42 dB to 14.52 dB over the
corners, with the core rebuilt from the patched layout script). A layout fault, a sense device
drawn in the other input's well, fails LVS in core.toml. Not run on this revision: the crossings
of doc/crossings.rst (last run before the core was drawn) and ``make thd-mismatch`` (last run at
13029de).
