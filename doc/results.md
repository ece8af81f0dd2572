# Results

## Rows of the specification on the schematic

The schematic of `opamp` that `icepole netlist` writes from the committed sizing was held to every row of the specification and of the project's configuration at the nine corners by `signoff run signoff/opamp.toml` at commit b6094a6, run by CI on a clean clone with an empty HOME, with 40 mismatch samples of the offset row at each corner. The figures below are that run's `spec/values.csv`, and each stands beside the sizing's prediction at the same corner (the gain margin from the sizing's loop at each corner). The rows of the loop, noise, supply, settle and bias benches read the same figures as in the run at commit 4ffd9e6, since the design did not change. `opamp` has no layout yet, so every row is held on the schematic only, and the area row waits for the layout.

| Row | Limit | Worst on the schematic | Corner | Predicted at the worst corner of the sizing | Status |
|---|---|---|---|---|---|
| `dc_gain` | at least 75 dB | 80.58 dB | `sf_hot` | 87.26 dB at `ff_hot` | met |
| `unity_gain_frequency` | at least 10 MHz | 10.71 MHz | `ss_cold` | 10.96 MHz at `ss_cold` | met |
| `phase_margin` | at least 55 deg | 48.99 deg | `ff_hot` | 56.59 deg at `ff_hot` | missed |
| `gain_margin` | at least 10 dB | 11.99 dB | `ff_hot` | 11.73 dB at `ff_hot` | met |
| `input_noise` | at most 25 nV/rtHz | 20.61 nV/rtHz | `ss_hot` | 22.47 nV/rtHz at `ss_hot` | met |
| `supply_current` | at most 600 uA | 518.2 uA | `ff_hot` | 540.7 uA at `ff_hot` | met |
| `offset_sigma` | at most 1.5 mV | 1.529 mV | `ss_cold` | 1.177 mV at `ss_cold` | missed |
| `startup` | at most 20 us | 0 us | every corner | no prediction | met |
| `startup_current` | 0.9 to 1.1 | 1.000 | every corner | no prediction | met |
| `settle` | at most 1000 ns | 181.5 ns | `ss_cold` | no prediction | met |
| `slew_rate` (stretch) | at least 10 V/us | 4.720 V/us | `ss_cold` | 5.499 V/us at `ss_cold` | missed at six corners |
| `psrr_plus` (stretch) | at least 70 dB | 84.26 dB | `sf_hot` | no prediction | met |
| `cmrr` (stretch) | at least 70 dB | 80.79 dB | `ss_cold` | no prediction | met |
| `area` (stretch) | at most 30000 um2 | not measured | | | waits for the layout |

| Corner | DC gain (dB) | Predicted | UGF (MHz) | Predicted | Phase margin (deg) | Predicted | Gain margin (dB) | Predicted |
|---|---|---|---|---|---|---|---|---|
| `tt` | 99.08 | 102.9 | 14.18 | 15.07 | 64.69 | 66.85 | 12.89 | 15.12 |
| `ss_cold` | 83.07 | 104.8 | 10.71 | 10.96 | 70.3 | 72.13 | 14.03 | 16.89 |
| `ss_hot` | 94.59 | 97.38 | 12.13 | 12.12 | 66.09 | 69.35 | 12.8 | 15.76 |
| `ff_cold` | 99.16 | 104.7 | 18.15 | 19.19 | 61.27 | 62.86 | 14.11 | 14.22 |
| `ff_hot` | 81 | 87.26 | 20.31 | 20.96 | 48.99 | 56.59 | 11.99 | 11.73 |
| `sf_cold` | 100.5 | 104.6 | 13.22 | 14.14 | 66.16 | 68.05 | 14.39 | 15.61 |
| `sf_hot` | 80.58 | 87.43 | 14.92 | 15.54 | 55.41 | 62.7 | 12.92 | 13.32 |
| `fs_cold` | 98.48 | 103.9 | 13.82 | 14.54 | 66.45 | 68.11 | 13.57 | 15.64 |
| `fs_hot` | 92.03 | 94.02 | 15.2 | 15.98 | 62.07 | 64.08 | 12.87 | 14.08 |

| Corner | Noise at 100 kHz (nV/rtHz) | Predicted | Supply (uA) | Predicted | Settling (ns) | Reference current (uA) | Predicted |
|---|---|---|---|---|---|---|---|
| `tt` | 17.65 | 18.98 | 313 | 325.1 | 53.75 | 5.696 | 5.721 |
| `ss_cold` | 18.12 | 19.73 | 224.6 | 210.7 | 181.5 | 4.145 | 3.777 |
| `ss_hot` | 20.61 | 22.47 | 413.3 | 374.1 | 170.2 | 7.453 | 6.581 |
| `ff_cold` | 14.75 | 16.2 | 275.1 | 304.2 | 66.81 | 5.266 | 5.321 |
| `ff_hot` | 16.9 | 17.94 | 518.2 | 540.7 | 117.8 | 9.447 | 9.429 |
| `sf_cold` | 16.88 | 18.42 | 222 | 249.5 | 65.41 | 4.31 | 4.399 |
| `sf_hot` | 19.34 | 20.49 | 421.3 | 441.1 | 142.2 | 7.661 | 7.709 |
| `fs_cold` | 16.17 | 17.64 | 252.6 | 250.4 | 70.83 | 4.454 | 4.45 |
| `fs_hot` | 18.75 | 20 | 448.3 | 445.8 | 116.8 | 7.869 | 7.811 |

| Corner | Offset sigma, 40 samples (mV) | Predicted (mV) | 300 samples (mV) | Device sensitivities (mV) | Slew, rising (V/us) | Slew, falling (V/us) | Predicted (V/us) |
|---|---|---|---|---|---|---|---|
| `tt` | 1.332 | 1.048 | 1.216 | 1.181 | 8.525 | 10.93 | 9.711 |
| `ss_cold` | 1.529 | 1.177 | 1.396 | 1.35 | 4.72 | 6.559 | 5.499 |
| `ss_hot` | 1.341 | 1.027 | 1.22 | 1.184 | 9.512 | 11.41 | 10.15 |
| `ff_cold` | 1.313 | 1.045 | 1.196 (299) | 1.164 | 8.716 | 12.18 | 10.01 |
| `ff_hot` | 1.155 | 0.9101 | 1.057 | 1.033 | 18.15 | 19.81 | 18.68 |
| `sf_cold` | 1.406 | 1.125 | 1.288 | 1.249 | 5.867 | 8.604 | 7.173 |
| `sf_hot` | 1.245 | 0.9693 | 1.146 | 1.114 | 11.79 | 14.15 | 13.33 |
| `fs_cold` | 1.404 | 1.105 | 1.283 | 1.244 | 6.396 | 8.727 | 7.413 |
| `fs_hot` | 1.252 | 0.964 | 1.141 | 1.111 | 12.83 | 14.37 | 13.69 |

The offset sigma is the sample deviation of the 40 samples at each corner, whose seeds are the same at every corner. The 300-sample column is the same bench with 300 samples (`signoff sim signoff/opamp.toml offset --schematic --samples 300` at the same commit), whose first 40 samples are the run's. At `ff_cold` one of the 300 samples, seed 225, ended its operating point at a false solution (`vbp` at -4.84 V and the resistor's inner nodes at -34 and +23 V, 132 mV of offset); the same sample brought up from a supply ramp settles at 1.7 mV with `vbp` at 2.11 V, and the column leaves it out. The column of device sensitivities comes from a trial at the same commit, not kept: each device's threshold was moved by 1 mV in turn at the operating point, and each change of the offset, times the kit's threshold mismatch of that device, was added in squares. The slew rates are 20 % to 80 % of each edge, and the prediction is the tail current over Cc.

| Corner | PSRR from vdd (dB) | PSRR from vss (dB) | CMRR (dB) | Start-up (us) | Reference at the end over the operating point | Start-up leak (pA) |
|---|---|---|---|---|---|---|
| `tt` | 89.5 | 89.4 | 101.2 | 0 | 1.0000 | -0.872 |
| `ss_cold` | 85.29 | 83.21 | 80.79 | 0 | 1.0000 | -0.953 |
| `ss_hot` | 87.5 | 87.06 | 96.61 | 0 | 1.0000 | -7.44 |
| `ff_cold` | 91.38 | 91.47 | 98.23 | 0 | 1.0000 | -0.913 |
| `ff_hot` | 86.23 | 88.01 | 97.47 | 0 | 1.0000 | -7.4 |
| `sf_cold` | 88.56 | 88.61 | 98.67 | 0 | 1.0000 | -0.872 |
| `sf_hot` | 84.26 | 86.86 | 100.7 | 0 | 1.0000 | -7.35 |
| `fs_cold` | 89.17 | 89.08 | 99.69 | 0 | 1.0000 | -0.988 |
| `fs_hot` | 90.03 | 90 | 99.5 | 0 | 1.0000 | -7.47 |

The rejection figures are in dB below a ripple at the follower's output at 1 kHz, and the common-mode rejection is the differential over the common-mode gain of the open loop at 1 Hz. The start-up figure is 0 at every corner, as the voltage on the beta multiplier's resistor and the supply current are within 10 % of the operating point at full supply by the end of the ramp; in a trial at the same commit, not kept, the reference reached 90 % of it 7.0 us into the ramp at `tt` (2.31 V), 7.9 us at `ss_cold` and 7.6 us at `fs_cold`. The ratio of the reference at the end of the run prints as 1 to ngspice's six digits. The leak is the bias bench's copy of MS2.

The loop gain crosses 0 dB once at every corner. Its phase crosses -180 degrees three times at `ff_hot` and `sf_hot` and once elsewhere, and the bench reports the crossing with the least margin. The reference current is the bias bench's copy of MB1, held against MB1's current in the sizing by `icepole check bias` (`build/check/bias.md`, which CI prints). At `tt` it agrees with MB1's device probe in the operating-point run within 0.001 %. The copy of MS2 in the same bench, its gate at the start-up node, puts -0.87 pA (`tt`) to -7.5 pA (`fs_hot`) into `vbn`, the leakage of its source junction, so the injector is off at every corner.

## Causes of the misses

The hand check (`doc/check.md`) later took each of these figures from the prediction to the bench one input of the model at a time, and confirmed or replaced the causes below with runs of its own.

**Phase margin (design review, finding 29).** The stability model grounds the bias lines. The loop bench with every bias line held to its rail by 10 nF (`benches/loop_held.sp`, a diagnosis that holds no row, run by `signoff sim signoff/opamp.toml loop_held --schematic` at commit 4ffd9e6) brings the phase margin within 1.5 degrees of the prediction at every corner, and the unity-gain frequency within 4.1 %. With only `vbp2` held (a trial at the same commit, not kept) the margin at `ff_hot` was 54.9 degrees, so `vbp2`, held by MPB3 alone (1.02/2 um) and carrying the gates of M9 and M10, costs 5.9 of the 6.4 degrees that holding every line gives back. Holding the lines lowers the gain margin at `ff_hot` from 11.99 to 10.24 dB, 1.5 dB under the prediction, which a bypass capacitor must not repeat.

| Corner | Phase margin, lines held (deg) | Bench (deg) | Predicted (deg) | UGF, lines held (MHz) | Predicted (MHz) | Gain margin, lines held (dB) | Predicted (dB) |
|---|---|---|---|---|---|---|---|
| `tt` | 66.86 | 64.69 | 66.85 | 14.71 | 15.07 | 14.46 | 15.12 |
| `ss_cold` | 71.91 | 70.3 | 72.13 | 10.97 | 10.96 | 16.61 | 16.89 |
| `ss_hot` | 69.19 | 66.09 | 69.35 | 12.57 | 12.12 | 14.88 | 15.76 |
| `ff_cold` | 63.17 | 61.27 | 62.86 | 18.79 | 19.19 | 13.47 | 14.22 |
| `ff_hot` | 55.39 | 48.99 | 56.59 | 21.06 | 20.96 | 10.24 | 11.73 |
| `sf_cold` | 68.02 | 66.16 | 68.05 | 13.56 | 14.14 | 15.16 | 15.61 |
| `sf_hot` | 61.27 | 55.41 | 62.7 | 15.22 | 15.54 | 11.6 | 13.32 |
| `fs_cold` | 67.84 | 66.45 | 68.11 | 14.29 | 14.54 | 15.05 | 15.64 |
| `fs_hot` | 64.95 | 62.07 | 64.08 | 15.93 | 15.98 | 13.51 | 14.08 |

**DC gain (findings 30 and 31).** At `ss_cold` the gain is 83.1 dB against 104.8 predicted, the loss that finding 31 traces to the substrate current of impact ionization, which the tables leave out. This run does not separate that cause from the others. At `ff_hot` and `sf_hot` it is 81.0 and 80.6 dB against 87.3 and 87.4, where the operating-point run leaves M5 and M6 11 to 39 mV from triode (75 to 101 mV predicted) through the bias diodes' fingers.

**Reference current (findings 31 and 32).** At `ss_cold` and `ss_hot` the bias bench reads 4.145 and 7.453 uA against 3.777 and 6.581 uA, +9.7 and +13.2 %, beyond the 5 % bound. MB3 adds 0.256 uA of substrate current to its channel's 3.889 uA at `ss_cold`, and MB1 receives both, so MB1 over MB2 is 1.139 simulated against 1.078 in the sizing. Every other corner is within 2.1 %.

**Offset sigma (findings 19 and 33).** The 40 samples read 1.529 mV at `ss_cold` against 1.5, 1.30 times the prediction, and 1.25 to 1.31 times it at the other corners. Three causes multiply. The 40 seeds read 8.6 to 9.9 % above 300 samples of the same bench at every corner, within the spread that finding 19 names, and since the same seeds run at every corner, the corners err together. The kit's threshold mismatch depends on W L alone (`sw_mm_vth0` over the square root of W L, 12 mV um for the 5 V pfet and 8.2 for the nfet, so 16.97 and 11.60 mV um for a pair), while the sizer takes each length's figure from the 40 pairs of the tables: 19.32 mV um at the pair's 1 um (+13.8 %), 15.00 at the mirror's 3.31 um (-11.6 %) and 10.08 at the sinks' 8 um (-13.1 %). The mirror's and the sinks' terms, which dominate, are therefore 22 and 24 % low in variance and the pair's 30 % high. And the offset moves by 0.867 mV for each mV of a mirror device's threshold at `tt`, against a gm7 over gm1 of 0.813 in the operating-point run and 0.819 in the sizing, 6.5 % more (1.4 % for the sinks, 1.3 % for the pair), a difference that this run does not trace. With the kit's mismatch and the trial's sensitivities the sum is 1.181 mV at `tt` and 1.350 at `ss_cold`, 2.3 to 3.3 % under the 300-sample sigma at every corner. A mismatch figure that follows the kit's dependence on W L and the sensitivities belong to the repair of the sizer's offset relation, in a later step.

**Slew rate (findings 7 and 8).** The stretch row is missed at six corners, least at `ss_cold`, 4.72 V/us on the rising edge against 5.50 predicted. The rising edge is the slower at every corner, 3 to 18 % under the prediction, and the falling edge 5 to 22 % over it, while their mean is within 5 % of it at every corner. On the rising edge the tail node follows the output up. In a trial at `tt`, not kept, it rose at 7.0 V/us while MT's current fell from 39.4 to 35.4 uA with its VSD, so the capacitance on the tail node and MT's output conductance take part of the tail current that the relation gives to Cc, and the falling edge gets the charge back. At `sf_cold` the output reaches 1.5001 V at the top of the step, under the common-mode ceiling of 2.071 V predicted there, so the tail is not starved (finding 7).

**Rejection.** The supply rejection is 84.3 dB at its worst (`sf_hot`, from `vdd`) and the common-mode rejection 80.8 dB (`ss_cold`, where the DC gain is 83.1 dB). Neither has a prediction.

**Noise, unity-gain frequency and supply.** The noise is 5.6 to 9.0 % under the prediction at every corner and the unity-gain frequency up to 6.5 % under it (finding 33). The supply follows the operating-point run: high at the ss corners by the substrate current, and 9.6 and 11.0 % low at `ff_cold` and `sf_cold` through the output current (finding 30). The gain margin is 0.1 to 3.0 dB under the prediction at eight corners and 0.26 dB over it at `ff_hot`; the hand check holds it to 2 dB.

## Faults

| Fault | Patch | Row | Result |
|---|---|---|---|
| input pair at a quarter of its area | `tests/faults/pair_quarter.patch` | `input_noise/schematic` | missed: 22.21 nV/rtHz at `ss_hot` against 25 (20.61 clean) |
| input pair at a quarter of its area | `tests/faults/pair_quarter.patch` | `offset_sigma/schematic` | judged to catch nothing, as the clean design misses the row at `ss_cold`: 1.500 to 1.862 mV with the fault, all nine corners over 1.5 mV, against 1.155 to 1.529 mV clean |
| start-up injector MS2 left out of `bias` | `tests/faults/startup_removed.patch` | `startup/schematic` | caught: 40 us, the end of the run, at `tt`, `ss_cold`, `ff_cold`, `sf_cold` and `fs_cold`, and 3.5 to 11.5 us at the hot corners, where leakage starts the beta multiplier; the startup bench on a patched copy (`signoff sim signoff/opamp.toml startup --schematic`) ends the reference at 3.3e-6 to 2.3e-4 of the operating point at the five corners |
| beta-multiplier resistor doubled | `tests/faults/rbias_doubled_bandwidth.patch` | `unity_gain_frequency/schematic` | caught: 5.36 MHz at `ss_cold`, all nine corners under 10 MHz |

The input pair runs near weak inversion (gm/ID 15 at `ss_hot`), so at a quarter of its width its gm falls only 5.5 % at `ss_hot` in the operating-point bench, and the sinks' thermal noise, which dominates, rises with it by 12 %. The fault stays planted and is listed in `signoff/pending` as a miss. Its offset half would be caught at the eight corners that pass clean, and the sign-off command judges it only once the clean design holds the row at every corner, so it is listed in `signoff/pending` too. Without MS2 the beta multiplier has no way out of its zero-current state, while the operating point at full supply still finds the live state: the startup bench is what sees it, as the second review's case 1 asks. Cc halved and the current half of the resistor fault wait for the hand check, because the clean design already misses the phase margin at `ff_hot` and the reference current at the ss corners.

## Sign-off run

The whole `signoff run signoff/opamp.toml` at commit b6094a6 took 195 s in CI on this machine's 8 cores, and 268 s when the same run was held to two of them by `taskset -c 0,1` (365 s of user time). It made 828 ngspice runs: 360 for the offset row (40 samples at each of nine corners), 9 for each of the other nine benches that rows hold, and 387 for the faults, 360 of them for the offset half of the pair fault.

| Part | 8 cores (s) | 2 cores (s) |
|---|---|---|
| DRC, LVS and extraction of the central cells | 18 | 19 |
| rows | 38 | 125 |
| faults | 155 | 141 |
| whole run | 195 | 268 |

The architecture's budget gives sign-off with its faults 20 minutes of a 60-minute CI run on two cores. The whole `.ci/run` took 569 s on 8 cores, of which the tests took 247 s.

## Operating point of the schematic against the sizing

The schematic of `opamp` that `icepole netlist` writes from the committed sizing was simulated in the unity-gain follower at `vcm` by the operating-point bench (`benches/oppoint.sp`) at the nine corners of the specification, and `icepole check oppoint` compared every node, device current and saturation margin with the sizer's prediction. The run is `signoff sim signoff/opamp.toml oppoint --schematic` followed by `icepole check oppoint`, at commit e58a0f3, where CI ran the same two commands on a clean clone and printed the same table. Its full table is `build/check/oppoint.md`, which CI prints.

A simulated device current is the drain's terminal current, the channel's and the substrate current of impact ionization together, which is the current the plan asks the tables to hold. The present tables hold the channel current only (`@m[id]`), so the ss corners carry that difference too.

| Corner | Tightest margin, simulated (mV) | Predicted (mV) | MB1, simulated (uA) | Predicted (uA) | MOP, simulated (uA) | Predicted (uA) | Supply, simulated (uA) | Predicted (uA) |
|---|---|---|---|---|---|---|---|---|
| `tt` | M8 53.9 | M7 112.8 | 5.696 | 5.721 | 91.1 | 102.6 | 313.0 | 325.1 |
| `ss_cold` | M8 41.8 | M3 77.8 | 4.145 | 3.777 | 67.8 | 65.8 | 224.2 | 210.7 |
| `ss_hot` | M8 138.3 | M7 143.6 | 7.453 | 6.581 | 127.3 | 116.3 | 413.2 | 374.1 |
| `ff_cold` | M8 30.8 | M7 91.7 | 5.266 | 5.321 | 72.1 | 96.5 | 275.1 | 304.2 |
| `ff_hot` | M6 39.2 | M10 84.8 | 9.447 | 9.429 | 145.7 | 171.3 | 518.2 | 540.7 |
| `sf_cold` | M8 30.6 | M7 83.4 | 4.310 | 4.399 | 57.8 | 77.5 | 222.0 | 249.5 |
| `sf_hot` | M5 10.8 | M5 74.5 | 7.661 | 7.709 | 121.1 | 138.7 | 421.3 | 441.1 |
| `fs_cold` | M8 31.5 | M3 74.4 | 4.454 | 4.450 | 80.1 | 79.6 | 252.6 | 250.4 |
| `fs_hot` | M8 107.5 | M10 99.5 | 7.869 | 7.811 | 137.3 | 140.3 | 448.3 | 445.8 |

MB1 carries the reference current. The supply is the sum of the currents drawn from `vdd` by the devices the sizer counts, and it agrees with the bench's own `vdd` source within 0.4 uA at every corner. No device that must stay saturated leaves saturation at any corner, and the start-up devices keep their rules everywhere (MS1 within 5 %, no leak of MS2, the start-up node below MS2's threshold).

| Bound | Items beyond it |
|---|---|
| node, 20 mV | 94 of 216 |
| device current, 5 % | 99 of 306 |
| saturation margin, 20 mV | 131 of 198 |
| margin below zero | 0 |
| MS1, MS2, MS3 | 0 |

## Causes

The misses come from four faults of the model, three of them known from the design review.

- Finger widths outside the tables' unit (design review, finding 30). The bias diodes and translinear replicas are drawn with fingers of 0.56 to 8.2 um (MPB3 1.02 um, MNB2 1.48 um, MOPR 1.29 um, MONR 0.56 um, MFPR one finger of 6.02 um), while the tables are swept at 5 um. `vbp2` sits 24 to 89 mV from its prediction at every corner (+88.5 mV at `ff_hot`), `vbn2` up to 101 mV (`ss_hot`) and `vpf` up to 62 mV (`fs_hot`). The cascode margins follow: M5 and M6 keep 11 to 39 mV at `ff_hot` and `sf_hot` against 75 to 101 mV predicted, and M7 and M8 30 to 42 mV at the cold corners against 74 to 92 mV.
- The output current. MOP carries 11 to 25 % less than predicted at `tt`, `ff_cold`, `ff_hot`, `sf_cold` and `sf_hot`, and 9 % more at `ss_hot`, through the same replicas and `vpf`.
- Impact ionization (findings 31 and 32). MB1 is 9.7 % high at `ss_cold` and 13.2 % at `ss_hot`, where MB3 adds 0.256 uA of substrate current to its 3.889 uA at `ss_cold`. The supply at the ss corners is high by the same cause.
- The sizer's solver takes `x2` equal to `x1` and `y2` equal to `y1`, and then reads every device's current at those nodes, so the output leg's cascodes M6 and M10, whose drains sit at `gn` and `gp` rather than `gn1` and `gp1`, are read at currents that their sources do not carry. Its own devices in series disagree: at `tt` M8 is predicted at 72.1 uA and M10 at 67.9 uA, at `ss_cold` 46.8 and 40.8 uA. In the simulation `y2` sits 1 to 4 mV above `y1` and `x2` within 1 mV of `x1`, and the devices in series carry one current, so part of every current difference of M6, M9 and M10 is the prediction's own.

MFP1 is nearly off in the mirror leg (0.01 to 0.3 uA), as the plan expects, and its current is held by the relative bound like every other device, so it leads the list of the largest differences (-54 to -87 %). The floating source of the output leg splits its current other than predicted (MFN +77 % and MFP -59 % at `fs_cold`), which follows from `vpf`, `vnf`, `gp` and `gn`.

The repairs (unit fingers, the substrate current in the tables, the output leg solved on its own nodes and the bias lines in the stability model) belong to a later step, and `signoff/pending` lists the comparison as `icepole:hand_check:oppoint` until they hold.

## Second simulation

`tests/test_oppoint.py` runs the bench at `tt` and `ss_cold` through `signoff sim` and simulates the input device M2 alone at the bias that the run found (its VGS, VDS and VSB at `tt`). Its ID and gm must agree with the run within 1 %. The same test holds the bench's `vdd` source to the sum of the channel and substrate currents of the devices on `vdd` within 1e-4, and at `ss_cold` finds the sum of the channel currents alone more than ten times further off.

## Central cells

The sign-off run of CI at the same commit (`signoff run signoff/opamp.toml -v`) passed DRC, LVS and extraction of the three central cells at their sized sizes.

| Cell | Size | Area (um2) | Wiring (fF) |
|---|---|---|---|
| `pair` | 1280/1 um a device, 256 fingers of 5 um in 8 rows | 7790.5 | 1813.1 |
| `ccomp` | Cc1 and Cc2 each two 21.86 um MIM squares | 2457.3 | 218.2 |
| `rbias` | 1.41 x 7.89 um | 132.0 | 1.98 |

`make check-mim` held the model's MIM parasitics to the extraction of `ccomp` within a factor of 1.25: 89.58 fF against 85.96 fF from `out` to each bottom plate, and 20.60 fF against 19.55 fF from each bottom plate to the substrate, for two units a capacitor.
