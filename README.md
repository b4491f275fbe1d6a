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

Figures from `signoff run signoff/busnel.toml` of this revision, on the schematic (every cell
as transistors with estimated wire loads; no layout is drawn yet). The value at tt is the worst
of the bench's cases there; the worst corner is over tt, slow_cold (ss, +-0.325 V, 0 C) and
fast_hot (ff, +-0.4 V, 70 C). CMRR and offset are over 30 fixed-seed mismatch samples at tt.

| figure | limit | at tt | worst corner | source |
|---|---|---|---|---|
| differential gain at 100 Hz | 19.5 dB to 20.5 dB | 20.06 dB | 19.98 dB (fast_hot) | schematic |
| -3 dB bandwidth into 10 pF | at least 1 kHz | 89.8 kHz | 28.8 kHz (fast_hot) | schematic |
| input-referred noise, 0.5 Hz to 150 Hz | at most 60 uVrms | 37.7 uVrms | 44.4 uVrms (fast_hot) | schematic |
| CMRR at 50 Hz, worst of 30 samples | at least 55 dB | 81.0 dB | | schematic |
| THD, 15 mV peak on 10 mV residual | at most -40 dB | -55.5 dB | -53.3 dB (fast_hot) | schematic |
| slew rate, rising and falling | at least 20 V/ms | 62.4 V/ms | 31.7 V/ms (fast_hot) | schematic |
| power at rest | at most 3 uW | 2.33 uW | | schematic |
| offset, mean and three sigma (stretch) | within 10 mV | -7.6 mV to 7.5 mV | | schematic |
| ECG record error, four beats | at most 10 % | 1.05 % | | schematic |
| ECG beat error with a common-mode step | at most 10 % | 1.04 % | 3.58 % (fast_hot) | schematic |
| phase margin, both X loops, four probe cases | at least 45 deg | 88.9 deg | 65.5 deg (fast_hot) | schematic |
| start-up settling, 10 us and 10 ms ramps | at most 1000 us | 59 us | 62 us (slow_cold) | schematic |
| model bandwidth error | at most 15 % | not built | | model |

Two project rows hold the amplifier at fast_hot with the rails at +-0.325 V, where it is short
of Z compliance: THD is -36.9 dB and the beat error 10.5 %. Both stand open in signoff/pending,
with the model, the layout and the crossings. The design review and the failure notes are in
doc/design_review.rst and doc/failures.rst.

## Blocks

| cell | contents |
|---|---|
| busnel_bias | NMOS unit that sinks the 20 nA reference with its drain held at vbp by a small amplifier, a PMOS diode, self-biased cascode branches, and the cm follower and input-device replica that make vbg (the follower loop is brought out as fd and fg) |
| busnel_ota | bulk-driven class-AB current-mirror OTA: 600 nA tail, main pair 200 nA, sense pair 100 nA, cross-coupled sinks, cascoded output |
| busnel_ccii | two self-cascoded inverters on one gate, each with a 240 nA header on its PMOS side, Miller capacitor with an rhigh nulling resistor |
| busnel_buffer | NMOS source follower with its bulk on its source, 15-unit sink |
| busnel_cfoa | OTA, CCII and buffer |
| busnel_core | the two CFOAs |
| busnel_ia | core, bias, R_G in two halves with the midpoint on cm, the midpoint's return to ground, and a divider from each Z node to the rails |

Every cell is hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim, with wire
loads estimated by the kit's cparasitic. The sign-off configuration lists the four leaf cells,
and each bench includes the levels above them.

## Use

The project needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off command. `signoff run` judges every configuration in
signoff/ against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending.

| command | does |
|---|---|
| `make sim` | the whole amplifier on the four-beat ECG-like record at tt, printing its error |
| `make test` | pytest on the project's own code, then `signoff run` on every configuration |
| `make blocks` | the block benches (bias, OTA, CCII, buffer) at the three corners; `signoff run` runs only the CCII's, for its Z offset row |
| `make thd-mismatch` | THD on 30 mismatch samples at slow_cold and fast_hot, too long for CI |
| `make hot-mismatch` | THD on 30 mismatch samples at tt and 70 C |
| `make cases` | regenerates the ECG-like stimulus in tests/cases from its seed |
| `make crossings` | signoff sim at the seventeen crossings of runs/crossings.toml, into build/crossings (about half an hour of CPU on -j 4) |
| `make crossings-table` | doc/crossings.rst, the worst figure of each row at each crossing, from the last `make crossings` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
