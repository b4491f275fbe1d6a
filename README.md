# Busnel

Busnel is a sub-microwatt instrumentation amplifier for the ECG patch of a wearable monitor, on
IHP SG13G2, running from +-0.35 V. Two current-feedback op-amps (CFOAs) sense the electrodes at
their Y inputs. Their X terminals are joined through R_G, so the differential input appears
across R_G as a current, and each CFOA copies its X current into its own Z load and buffers
the Z node to an output. The differential gain is 2 R_Z / R_G, a resistor ratio of one rhigh
unit, set to 20 dB.

Each CFOA is a bulk-driven class-AB PMOS OTA, a CCII+ of two self-cascoded inverters and an
NMOS source follower. The OTA's inputs drive the n-wells of its input devices, whose gates sit
at vbg, a replica voltage that follows the input common mode. Sense pairs steer two
cross-coupled current sinks, which take most of the quiescent current away from the main
diodes and give it back during large signals.
The inverters' NMOS gates share a node that g drives through a capacitor and that a replica of
the inverter NMOS holds at DC, so the CCII's rest current is set by the 20 nA reference at
every corner while both halves of each inverter drive fast edges.

```
 electrode p -- 1k -- 51k||47n -- 100n --+-- inp -- Y1 +---------+ W1 -- outp -- 10 pF
                                         20M           |  CFOA 1 |
                                         |             +-X1---Z1-+
                                      residual/2          |    |
                                                       R_G/2   +-- divider to the rails
                                                          +-- cm -- R_G/4 -- 30 pF -- gnd
                                                          |    (cm also to the bias, vbg)
 electrode n -- 1k -- 51k||47n -- 100n --+-- inn -- Y2 R_G/2
                                         20M           +-X2---Z2-+
                                         |             |  CFOA 2 | W2 -- outn -- 10 pF
                                     -residual/2       +---------+
                                                               +-- divider to the rails
```

## Results

Figures from `signoff run signoff/busnel.toml` at ecdbcf6, with the core extracted (busnel_core
drawn by layout/core.py and extracted by signoff, capacitance only; the bias, the resistors and
the junctions of busnel_ia as schematic), and the model rows from `signoff sim` of the model
bench at the same revision. The worst case is over tt, slow_cold (ss, +-0.325 V, 0 C) and
fast_hot (ff, +-0.4 V, 70 C). Offset is over 30 fixed-seed mismatch samples at tt. The last
column is the CI run at cadd16e, before the OTA's NMOS diodes, copies and sinks were resized for
the input pairs' drain-source room. doc/datasheet.rst gives min, typ and max, the model's
figures beside the transistors', and what an integrator needs beyond these rows.

| figure | limit | worst, ecdbcf6 | worst, cadd16e |
|---|---|---|---|
| differential gain at 100 Hz | 19.5 dB to 20.5 dB | 20.14 dB (slow_cold) | 20.14 dB |
| -3 dB bandwidth into 10 pF | at least 1 kHz | 26.2 kHz (fast_hot) | 26.6 kHz |
| input-referred noise, 0.5 Hz to 150 Hz | at most 60 uVrms | 35.2 uVrms (fast_hot) | 35.5 uVrms |
| CMRR at 50 Hz, 1 V common mode at the electrodes, residual 0, worst of 30 samples at tt | at least 55 dB | 83.1 dB (sample 2) | 80.2 dB |
| THD, 15 mV peak on 10 mV residual | at most -40 dB | -63.4 dB (fast_hot) | -63.6 dB |
| slew rate, rising and falling (differential output, 10 % to 90 %) | at least 20 V/ms | 29.4 V/ms (fast_hot) | 30.0 V/ms |
| power at rest, tt | at most 3 uW | 2.19 uW | 2.18 uW |
| offset, mean and three sigma (stretch) | within 10 mV | -6.9 mV to 7.5 mV | -6.7 mV to 6.9 mV |
| ECG record error, four beats, tt | at most 10 % | 2.31 % | 2.32 % |
| ECG beat error with a common-mode step | at most 10 % | 3.12 % (fast_hot) | 3.14 % |
| phase margin, X loops, vbg replica loop and reference loop | at least 45 deg | 48.6 deg (fast_hot) | 48.1 deg |
| start-up settling, 10 us and 10 ms ramps | at most 1000 us | 339 us (slow_cold) | 339 us |
| model bandwidth error | at most 15 % | 4.7 % (tt) | 4.5 % |

The project's own rows, in the same runs:

| row | figure | limit | ecdbcf6 | cadd16e |
|---|---|---|---|---|
| cmrr_hot_low | CMRR as above, 30 samples at fast_hot on +-0.325 V | at least 55 dB | 64.2 dB (sample 23) | not a row |
| model_gain | the model's gain at 100 Hz | 19.5 dB to 20.5 dB | 20.15 dB to 20.17 dB | 20.15 dB to 20.17 dB |
| thd_hot_low | THD at fast_hot on +-0.325 V | at most -40 dB | -52.0 dB | -52.0 dB |
| function_hot_low | beat error at fast_hot on +-0.325 V | at most 10 % | 3.12 % | 3.72 % |
| thd_hot_mismatch | THD on 30 samples at tt, 70 C | at most -40 dB | -50.3 dB (sample 23) | -53.7 dB |
| stability_cold_high | phase margin at slow_cold on +-0.4 V | at least 45 deg | 63.8 deg | 63.8 deg |
| ccii_class_ab | peak drive over rest current of the X inverter | at least 3 | 4.22 (fast_hot) | 4.16 |
| ccii_class_ab_mismatch | the same on 30 samples at tt and fast_hot | at least 3 | 3.38 (fast_hot, sample 26) | 3.31 |
| ccii_zos | Z offset current on 30 samples at tt and fast_hot | within 15 nA | -4.62 nA | -4.62 nA |
| bias_copy | worst bias copy error | within 15 % | -6.7 % (fast_hot) | -6.7 % |
| vbg_tracking | d(vbg)/d(cm) at fast_hot on +-0.325 V | 0.95 to 1.05 | 0.973 | 0.973 |

The cmrr bench drives 1 V at 50 Hz between the electrodes' body nodes and then on both, through
the shared fixture, and takes the ratio of the differential output's two responses. Over the
same 30 samples with the core extracted, the worst is 74.3 dB at ff, +-0.35 V and 70 C, and
70.3 dB at tt, +-0.325 V and 70 C (`signoff sim` at ecdbcf6). The CCII rows come from the block
bench, which simulates the CCII's own cell file. The four planted faults of busnel.toml were
caught by `signoff run --only faults` at ecdbcf6: the Miller capacitor shorted (stability), its
nulling resistor wired to z (slew_rise), and the Z inverter at half the X inverter's width, which
fails both the transistors' gain and the model's gain (14.4 dB on each).

`signoff run signoff/core.toml` at ecdbcf6 judges the drawn core alone and passes: zero DRC
errors, an LVS match, 77638 um2 and 5.43 pF of extracted wiring capacitance over all nets, a
bandwidth of 26.2 kHz at fast_hot, and the project's own rule measurements (layout/rules.py):
8.6 um at most from N+ to a substrate tie (LU.b, 20 um), and no wide line on Metal1 to Metal5 or
TopMetal2 with a neighbour inside its search window. doc/layout.rst describes the floorplan.

Outside CI, `make thd-mismatch` runs THD on 30 samples at slow_cold and fast_hot. Its last run,
at 13029de with the 1 pF coupling capacitor, gave -50.1 dB at worst (slow_cold, sample 15) and
-55.6 dB at fast_hot. It was not run again on this revision.

Power is judged at tt. The crossings of doc/crossings.rst (`make crossings`, schematic, no
samples) were run before the core was drawn and not again on this revision. The design review and
the failure notes are in doc/design_review.rst and doc/failures.rst.

`make noise-shares` gave the OTAs 93.6 % of the input-referred noise power at tt and the
CCIIs 6.2 % (run at 4b4d00b, before the coupling capacitor change).

The start-up bench bands z1, z2, x1 and x2 in place of the inverters' NMOS gate node, which is
inside the drawn core. These nodes settle well before that gate does, because the X loop holds
x and the Z inverter copies the X inverter's current, so the gate's own settling is not judged.
The fast ramp's figure at tt fell from 232.7 us, set by the gate, to 203.6 us, set by vbnc.

## Blocks

| cell | contents |
|---|---|
| busnel_bias | NMOS unit that sinks the 20 nA reference with its drain held at vbp by a small amplifier, a PMOS diode, self-biased cascode branches, and the cm follower and input-device replica that make vbg (the follower loop is brought out as fd and fg, the reference amplifier's input as ri) |
| busnel_ota | bulk-driven class-AB current-mirror OTA: 600 nA tail, main pair 200 nA, sense pair 100 nA, cross-coupled sinks, cascoded output |
| busnel_ccii | two self-cascoded inverters, PMOS gates on g and NMOS gates on a shared node coupled from g by 1.2 pF and held at a replica finger's gate by a MOS pass device, 140 nA of rest current from the reference at every corner, Miller capacitor with an rhigh nulling resistor |
| busnel_buffer | NMOS source follower with its bulk on its source in an isolated p-well, 15-unit sink |
| busnel_cfoa | OTA, CCII and buffer, with X brought out as the inverter's output (x) and the OTA's sense input (xs) |
| busnel_core | the two CFOAs, drawn as one cell |
| busnel_ia | core, bias, R_G in two halves with the midpoint on cm, the midpoint's return to ground, a divider from each Z node to the rails, and the junctions of the input wells and of the followers' isolated p-wells |
| busnel | busnel_ia with each of its loops closed |

Every cell is hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim and the kit's
junction diodes, with wire loads estimated by the kit's cparasitic. The sign-off configuration
lists busnel_bias and busnel_core as its leaf cells, and busnel_core's schematic is the files of
its five cells. Every bench includes each cell file that it uses, because signoff replaces only
the cells that it supplies.

A loop cannot be opened inside an extracted cell, so each loop of the amplifier has two ends on
ports of busnel_ia. The thin top cell busnel joins them, and the loop bench places its probes
between them on busnel_ia, the same cell that every other bench uses.

| loop | ends | cases of the loop bench |
|---|---|---|
| X loops | x1 and xs1, x2 and xs2 | dm_0mv, cm_0mv, dm_10mv, cm_10mv (both probes driven in antiphase or in phase, at 0 and 10 mV of residual) |
| vbg replica loop | fd (follower drain) and fg (replica sink gates) | vbg_cm_m50mv, vbg_cm_0mv, vbg_cm_p50mv |
| reference loop | iref and ri (the reference amplifier's input) | reference |

The port order of busnel_core is fixed by its layout.

| port | meaning |
|---|---|
| y1, y2 | Y inputs, from the electrodes |
| x1, x2 | X outputs of the inverters, to R_G |
| xs1, xs2 | the OTAs' inputs for X, joined to x1 and x2 in busnel |
| z1, z2 | Z nodes, to the dividers |
| w1, w2 | follower outputs |
| vbn, vbnc, vbp, vbpc, vbg | bias from busnel_bias |
| vdd, vss | rails |

The extraction of the core gives neither the junctions of the OTA's input wells to the
substrate (on y and xs) nor those of the followers' isolated p-wells (on w), because the kit's
MOS models leave out the n-well junction and Magic's extraction has no isolbox device.
busnel_ia places them with the kit's junction models from drawn sizes, which are parameters at
the end of the cell. Each input well is 1192 um2 with 230 um of edge as layout/core.py prints
it, 164 fF at tt through the kit's ddnwpsub, and each isolated p-well is the 43.3 um by 14.6 um
isolbox of the drawn follower, 0.47 pF to vdd at tt. The kit characterises ddnwpsub as the outer
junction of its isolbox (an n-well ring over nBuLay), the closest model that it has of a plain
n-well. The block benches of the CCII and the buffer place the same junctions on x and on the output.

## Model

model/busnel.py is a small-signal model of the amplifier in the symbols of the design review
(alpha, beta, r_x, r_z, C_Z, gm_X, R_G, R_Z), and model/bench.py is the command bench ``model``.
At each corner the bench runs the block benches in model/ on the cell files, adds the extracted
core's wiring, computes the gain, bandwidth, noise, offset and CMRR, passes the ten-second record
of tests/cases through the model, and runs the extracted amplifier beside it. It prints the
model's bandwidth error (the model_bw row) and the model's gain (the model_gain row). A parameter
that a block bench does not print stops the bench with an error that names it. The equations
and the model's figures are in doc/datasheet.rst.

## Use

The project needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest,
and `signoff`, the project's sign-off command. `signoff run` judges every configuration in
signoff/ against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending.

| command | does |
|---|---|
| `make sim` | the whole amplifier on the four-beat ECG-like record at tt, printing its error |
| `make gds` | draws the core into build/gds/busnel_core.gds with layout/core.py (klayout.db and the kit's PCells) |
| `make core-plot` | doc/img/core.png from that GDS |
| `make test` | the core's GDS, pytest on the project's own code, then `signoff run` on every configuration |
| `make blocks` | the block benches (bias, OTA, CCII, buffer) at the three corners; `signoff run` runs the bias and CCII benches for their rows |
| `make noise-shares` | the noise bench on the schematic at tt, printing the OTAs' and CCIIs' shares of the input-referred noise power (the noise row takes the total alone, because an extracted core keeps no block paths) |
| `make thd-mismatch` | THD on 30 mismatch samples at slow_cold and fast_hot, too long for CI |
| `make cases` | regenerates the ECG-like stimulus in tests/cases from its seed |
| `make crossings` | signoff sim at the seventeen crossings of runs/crossings.toml, into build/crossings (about half an hour of CPU on -j 4) |
| `make crossings-table` | doc/crossings.rst, the worst figure of each row at each crossing, from the last `make crossings` |
| `make datasheet` | the datasheet's curves in doc/img (gain.png, noise.png, thd.png, step.png, ecg.png) with doc/plots.py, from runs of the benches and of the model at tt, slow_cold and fast_hot in build/datasheet (about twelve minutes on -j 2), and doc/img/core.png |
| `make integrator` | the integrator's benches below at the three corners and psrr on 30 mismatch samples at tt, into build/integrator, with -j 2 |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

The PNGs in doc/img are generated and committed with their generators (doc/plots.py and
layout/plot.py), so they must be made again after a change to the design. doc/plots.py needs
matplotlib, which CI does not install, and `make datasheet PLOT_PYTHON=.venv/bin/python` runs
it from a virtual environment that has it. The model bench writes three tables in its run folder
at each corner, each with one header line naming its columns:

| file | columns |
|---|---|
| model_ac.txt | frequency_hz, model_re, model_im, transistor_re, transistor_im (differential gain, complex) |
| model_ecg.txt | time_s, input_v, output_v (differential input at the pins and the model's differential output) |
| model_noise.txt | frequency_hz, model_v_per_rthz (input-referred density at the electrodes) |

### Integrator benches

These benches print figures that the datasheet states beyond the specification's rows. No row
names them, so `signoff run` skips them and CI spends nothing on them. Each instantiates the
whole amplifier behind the shared fixture, except the split half of the idle bench.

| bench | prints | definition |
|---|---|---|
| psrr | psrr_vdd_50hz_db, psrr_vdd_1khz_db, psrr_vss_50hz_db, psrr_vss_1khz_db | differential gain from the pins over the differential output per volt of AC ripple on that rail alone, residual 0 |
| psrr | the same names ending in _10mv_db | the same with 10 mV of residual |
| cm_range | cm_low_mv, cm_high_mv | DC common mode at the pins at which the gain at 100 Hz leaves 19.5 dB to 20.5 dB, below and above rest |
| cm_range | residual_low_mv, residual_high_mv, residual_max_mv | the same for the differential DC at the pins, and the smaller magnitude of the two |
| out_range | outp_range_mv, outn_range_mv | largest excursion of that output from its rest level when its own THD reaches 1 % (-40 dB), 100 Hz, residual 10 mV |
| out_range | outp_input_mv, outn_input_mv, outp_rest_mv, outn_rest_mv | differential peak at the pins at that point, and each output's rest level |
| recovery | recovery_ms | time from a 100 mV differential step of the electrodes' half-cell DC until the differential output stays within 10 mV (1 % of ten times the step) of its rest level |
| recovery | coupling_ms | the same band on ten times the pins' own differential voltage, which is what the coupling network alone gives |
| recovery | overload_ms | the same band on the output's distance from the pins' path at the amplifier's own gain, the time spent out of its linear range |
| idle | idle_total_na | current into the amplifier's vdd at rest, core extracted, averaged over 10 ms to 20 ms of a transient |
| idle | idle_bias_na, idle_ota1_na, idle_ota2_na, idle_ccii1_na, idle_ccii2_na, idle_buffer1_na, idle_buffer2_na, idle_dividers_na, idle_reference_na | the same for each block of a split copy on the schematic, and for the 20 nA reference, which the fixture draws from vdd |
| idle | idle_split_na, idle_split_error_pct | the split copy's total against idle_total_na; the run fails beyond 2 % |

The common mode reaches the pins only through the 20 MOhm returns, because the coupling
capacitors block the electrodes' DC. cm_range therefore moves the reference of both returns
(the residual sources of the fixture) and sweeps out from 0 V in fixed steps until the gain
leaves its band. psrr with no residual and no mismatch sees only the drawn core's asymmetry, so
its corner figures run far above the figures of the mismatch samples and of the 10 mV case.
The drawn core has one vdd for all of its blocks, so the per-block currents come from the
schematic cells wired as busnel_ia and busnel_cfoa wire them, each with its own 0 V source.
