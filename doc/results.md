# Results

## Rows of the specification on the schematic

The schematic of `opamp` that `icepole netlist` writes from the committed sizing was held to every row of the specification and of the project's configuration at the nine corners by `signoff run signoff/opamp.toml` at commit 249b617, run by CI on a clean clone, with 40 mismatch samples of the offset row at each corner. The figures below are that run's `spec/values.csv`, and each stands beside the sizing's prediction at the same corner. `opamp` has no layout yet, so every row is held on the schematic only, and the area row waits for the layout.

Every binding row is met at the nine corners.

| Row | Limit | Worst on the schematic | Corner | Predicted there | Status |
|---|---|---|---|---|---|
| `dc_gain` | at least 75 dB | 102.4 dB | `ff_hot` | 102.7 dB | met |
| `unity_gain_frequency` | at least 10 MHz | 10.86 MHz | `ss_cold` | 10.99 MHz | met |
| `phase_margin` | at least 55 deg | 58.50 deg | `ff_hot` | 58.21 deg | met |
| `gain_margin` | at least 10 dB | 13.59 dB | `ff_hot` | 13.90 dB | met |
| `input_noise` | at most 25 nV/rtHz | 21.10 nV/rtHz | `ss_hot` | 22.45 nV/rtHz | met |
| `supply_current` | at most 600 uA | 529.5 uA | `ff_hot` | 537.4 uA | met |
| `offset_sigma` | at most 1.5 mV | 1.422 mV | `ss_cold` | 1.184 mV | met |
| `startup` | at most 20 us | 0 us | every corner | no prediction | met |
| `startup_current` | 0.9 to 1.1 | 1.000 | every corner | no prediction | met |
| `settle` | at most 1000 ns | 141.7 ns | `ss_cold` | no prediction | met |
| `slew_rate` (stretch) | at least 10 V/us | 4.495 V/us | `ss_cold` | 5.825 V/us | missed at eight corners |
| `psrr_plus` (stretch) | at least 70 dB | 86.30 dB | `ss_cold` | no prediction | met |
| `cmrr` (stretch) | at least 70 dB | 82.98 dB | `ss_cold` | no prediction | met |
| `area` (stretch) | at most 30000 um2 | not measured | | | waits for the layout |

| Corner | DC gain (dB) | Predicted | UGF (MHz) | Predicted | Phase margin (deg) | Predicted | Gain margin (dB) | Predicted |
|---|---|---|---|---|---|---|---|---|
| `tt` | 117.6 | 117.7 | 14.12 | 14.25 | 66.66 | 66.46 | 16.89 | 17.53 |
| `ss_cold` | 102.8 | 103.1 | 10.86 | 10.99 | 71.50 | 71.06 | 18.39 | 18.79 |
| `ss_hot` | 108.3 | 108.4 | 11.82 | 11.89 | 69.25 | 68.94 | 18.34 | 18.42 |
| `ff_cold` | 121.4 | 121.1 | 18.15 | 18.35 | 62.89 | 62.80 | 14.20 | 14.69 |
| `ff_hot` | 102.4 | 102.7 | 19.17 | 19.29 | 58.50 | 58.21 | 13.59 | 13.90 |
| `sf_cold` | 121.4 | 121.3 | 13.45 | 13.61 | 67.66 | 67.56 | 16.44 | 17.65 |
| `sf_hot` | 104.2 | 104.3 | 14.37 | 14.49 | 64.31 | 64.08 | 15.77 | 16.22 |
| `fs_cold` | 119.7 | 120.8 | 13.90 | 14.02 | 67.61 | 67.10 | 16.15 | 16.39 |
| `fs_hot` | 107.3 | 107.5 | 14.70 | 14.77 | 65.22 | 64.79 | 16.89 | 17.30 |

| Corner | Noise at 100 kHz (nV/rtHz) | Predicted | Supply (uA) | Predicted | Settling (ns) | Reference current (uA) | Predicted |
|---|---|---|---|---|---|---|---|
| `tt` | 17.91 | 19.22 | 334.3 | 337.9 | 116.9 | 5.600 | 5.658 |
| `ss_cold` | 18.00 | 19.34 | 240.8 | 240.5 | 141.7 | 4.211 | 4.261 |
| `ss_hot` | 21.10 | 22.45 | 423.6 | 424.3 | 133.6 | 7.230 | 7.286 |
| `ff_cold` | 15.01 | 16.26 | 303.6 | 311.6 | 97.81 | 5.194 | 5.265 |
| `ff_hot` | 17.77 | 18.83 | 529.5 | 537.4 | 92.83 | 8.757 | 8.827 |
| `sf_cold` | 16.88 | 18.24 | 250.3 | 259.0 | 117.9 | 4.369 | 4.439 |
| `sf_hot` | 19.91 | 21.12 | 441.2 | 449.8 | 115.9 | 7.354 | 7.425 |
| `fs_cold` | 16.24 | 17.45 | 266.5 | 263.7 | 119.8 | 4.442 | 4.482 |
| `fs_hot` | 19.42 | 20.66 | 456.6 | 455.2 | 114.3 | 7.449 | 7.493 |

| Corner | Offset sigma, 40 samples (mV) | Predicted (mV) | Slew, rising (V/us) | Slew, falling (V/us) | Predicted (V/us) |
|---|---|---|---|---|---|
| `tt` | 1.249 | 1.057 | 7.793 | 9.996 | 9.623 |
| `ss_cold` | 1.422 | 1.184 | 4.495 | 6.095 | 5.825 |
| `ss_hot` | 1.246 | 1.042 | 7.465 | 10.49 | 10.45 |
| `ff_cold` | 1.249 | 1.066 | 7.895 | 10.88 | 9.934 |
| `ff_hot` | 1.112 | 0.9336 | 12.71 | 17.77 | 17.49 |
| `sf_cold` | 1.321 | 1.128 | 5.658 | 7.899 | 7.265 |
| `sf_hot` | 1.176 | 0.9925 | 9.087 | 13.06 | 12.85 |
| `fs_cold` | 1.335 | 1.105 | 5.831 | 7.901 | 7.491 |
| `fs_hot` | 1.183 | 0.9876 | 9.447 | 13.04 | 13.14 |

| Corner | PSRR from vdd (dB) | PSRR from vss (dB) | CMRR (dB) | Start-up (us) | Reference at the end over the operating point | Start-up leak (pA) |
|---|---|---|---|---|---|---|
| `tt` | 89.29 | 89.25 | 108.2 | 0 | 1.000 | -0.798 |
| `ss_cold` | 86.30 | 80.61 | 82.98 | 0 | 1.000 | -0.898 |
| `ss_hot` | 87.73 | 87.57 | 97.52 | 0 | 1.000 | -23.8 |
| `ff_cold` | 91.47 | 91.47 | 109.1 | 0 | 1.000 | -0.856 |
| `ff_hot` | 91.36 | 91.34 | 102.3 | 0 | 1.000 | -23.8 |
| `sf_cold` | 88.84 | 88.79 | 107.8 | 0 | 1.000 | -0.818 |
| `sf_hot` | 89.28 | 89.25 | 104.8 | 0 | 1.000 | -23.8 |
| `fs_cold` | 89.07 | 89.12 | 109.0 | 0 | 1.000 | -0.931 |
| `fs_hot` | 89.62 | 89.48 | 102.6 | 0 | 1.000 | -23.9 |

The loop rows agree with their predictions within the hand check's bounds at every corner, the phase margin within 0.52 deg and the unity-gain frequency within 1.3 % (the hand check). The offset sigma is the sample deviation of the 40 samples at each corner, whose seeds are the same at every corner, and it reads 17 to 21 % above the prediction while meeting the limit (Offset below). The slew rates are 20 % to 80 % of each edge, and the prediction is the tail current over Cc. The rising edge is the slower at every corner and 19 to 29 % under the prediction, because the tail node follows the output up and its capacitance takes part of the tail current. The rejection figures are in dB below a ripple at the follower's output at 1 kHz, and the common-mode rejection is the differential over the common-mode gain of the open loop at 1 Hz. The start-up figure is 0 at every corner, as the voltage on the beta multiplier's resistor and the supply current are within 10 % of the operating point at full supply by the end of the ramp. The leak is the bias bench's copy of MS2, the leakage of its source junction into `vbn`, so the injector is off at every corner. The reference current is the bias bench's copy of MB1, held against MB1's current in the sizing by `icepole check bias`, and at `tt` it agrees with MB1's probe in the operating-point run to the printed digits.

## Offset

The offset sigma is met on the schematic but reads above its prediction by more than the hand check's 15 % at every corner. The pooled mismatch coefficient and the simulated gm ratios move the prediction by under 2 %, so the gap lies outside the sizer's relation. Runs outside CI on the netlist of commit 249b617 at `tt` give 1.185 mV from 300 samples against 1.057 mV predicted (+12 %), and 1.249 mV from the sign-off's 40 seeds, 5 % above the 300. The simulated sensitivity of the offset to each device's gate and the kit's threshold mismatch at each device's own size both match the relation, and per sample the offset runs 5 to 9 % above the sum of the threshold shifts times the sensitivities. The hand check, Offset sigma, gives the figures. This is not traced further and `signoff/pending` lists it as `icepole:hand_check:offset_sigma`.

The offset bench reads each sample at the end of a 10 us supply ramp (`tran 20n 30u`) rather than from a DC operating point. With a DC operating point, sample 35 at `tt` held a false solution, `vbp` at -4.30 V and `rb` at -6.98 V, with 246.6 mV of offset, where the ramp gives 1.58 mV. On samples 1 and 7 the ramp and the DC point agree to the last printed digit. The supply, PSRR and CMRR benches still start from a DC operating point, which `signoff/pending` lists as `icepole:benches:false_operating_point`.

## Phase-margin target

The sizing is short of its design target for the phase margin, 60 to 65 deg at the worst corner, and predicts 58.21 deg at `ff_hot`. The supply target (540 uA at `ff_hot`, 537.4 uA predicted) holds the output current and the legs, and the unity-gain aim sits at its floor of 1.1 times the limit. Trial sizings changed the gm/ID or length of a group. They ran with the MIM parasitics in the stability model, before it took the schematic's passives, and then with them.

| Change to the targets | Phase margin at `ff_hot` | Other outcome |
|---|---|---|
| mirror at gm/ID 6 | 51.7 deg predicted | worse than the committed targets |
| pair length 1.5 or 2 um | 57.2 to 57.8 deg predicted | unity-gain frequency 9.6 and 8.4 MHz at `ss_cold`, under the limit |
| NMOS bias unit at gm/ID 18 | 58.18 deg predicted, 58.46 deg on the loop bench | kept |
| NMOS bias unit at 18 and PMOS bias unit at 14 | 58.46 deg predicted | offset and supply targets missed |

`signoff/pending` lists the shortfall as `icepole:targets`. The trim stage, which is not built yet, is to move Cc and the output stage by simulation.

## Variants

`tests/test_size.py` sizes three variants of the locked specification besides it. Each changes one figure, and each was sized in 24 passes with the sizer of commit 249b617. The figures are predictions only.

| Variant | Change | Pass kept | Unmet binding row | Other figures |
|---|---|---|---|---|
| `low_offset` | offset sigma at most 1.2 mV | 24 | phase margin, 49.46 deg at `ff_hot` | offset sigma 0.9604 mV at `ss_cold`, met |
| `low_noise` | input noise at most 18 nV/rtHz | 7 | supply current, 613.7 uA at `ff_hot` | input noise 15.54 nV/rtHz at `ss_hot`, met |
| `heavy_load` | 10 pF load at every corner | 22 | phase margin, 52.36 deg at `ff_hot` | gain margin 9.707 dB at `ff_hot`, under its target of 10 dB |

Each report names the unmet row's levers. In `low_offset` and `heavy_load` the supply at `ff_hot` (548.3 and 539.5 uA) leaves the output current no room, the unity-gain aim is at its floor of 1.1, the mirror cost at its cap of 16 and the pair at 1 um. The low offset takes gate areas of 1900 um2 (pair), 2974 um2 (sinks) and 372.9 um2 (mirror), against 1155, 1352 and 234.6 um2 in the committed sizing. In `low_noise` the kept pass leaves the supply at 613.7 uA with the unity-gain aim at 1.2, and it misses the headroom, cascode-ratio and line-cost targets as well.

## Faults

The netlist faults are written from `cells/` by `tests/faults/write.py`, so they follow a resize. In the sign-off run at commit 249b617 seven of the eight are caught.

| Fault | Patch | Item | Result |
|---|---|---|---|
| `pair_quarter_noise`, the pair at a quarter of its area | `tests/faults/pair_quarter.patch` | `spec:input_noise/schematic` | missed, 22.86 nV/rtHz at `ss_hot` against 25 (21.10 clean) |
| `pair_quarter_offset`, the same patch | `tests/faults/pair_quarter.patch` | `spec:offset_sigma/schematic` | caught, 1.806 mV at `ss_cold`, all nine corners over 1.5 mV (1.526 to 1.806) |
| `startup_removed`, MS2 left out of `bias` | `tests/faults/startup_removed.patch` | `spec:startup/schematic` | caught, 40 us, the end of the run, at `tt` and the four cold corners, and 0.81 to 3.19 us at the hot corners |
| `rbias_doubled_bandwidth`, RB twice as long | `tests/faults/rbias_doubled.patch` | `spec:unity_gain_frequency/schematic` | caught, 5.68 MHz at `ss_cold`, eight corners under 10 MHz |
| `rbias_doubled_current`, the same patch | `tests/faults/rbias_doubled.patch` | `make check-reference` | caught, the bias bench reads 2.901 uA at `tt` against 5.658 uA sized, 48.1 to 49.5 % low at every corner, and `icepole check bias` exits 1 |
| `cc_halved`, half of each capacitor's MIM units left out | `tests/faults/cc_halved.patch` | `spec:phase_margin/schematic` | caught, 24.94 deg at `ff_hot`, all nine corners under 55 deg (up to 48.56) |
| `guard_ring_missing` | `tests/faults/guard_ring_missing.patch` | `make check-guard` | caught, the check prints "is inside a p+ ring, not an n+ ring" |
| `worst_corner_swap` | `tests/faults/worst_corner_swap.patch` | `make check-report` | caught, `test_min_row_worst_follows_the_value` fails |

The input pair runs near weak inversion (gm/ID 15 at `ss_hot`), so at a quarter of its width its gm falls little, and the sinks' thermal noise, 281 of 504 nV^2/Hz predicted at `ss_hot`, dominates. The noise fault stays planted and is listed in `signoff/pending` as a miss. `make check-reference` runs the bias bench at every corner and the operating-point bench at `tt`, then `icepole check bias`. Without MS2 the beta multiplier has no way out of its zero-current state at `tt` and the cold corners, while the operating point at full supply still finds the live state, and the startup bench is what sees it.

## Sign-off run

`.ci/run` on a clean clone at commit 249b617 took 992 s. Sign-off took 296 s, of which the rows took 42.8 s and the faults 252.1 s, and DRC, LVS and extraction of the central cells 10.6 s.

| Step | Time (s) |
|---|---|
| install | 51 |
| tables | 127 |
| test (1171 tests) | 407 |
| size | 0 |
| netlist | 0 |
| layout | 3 |
| guard | 1 |
| signoff | 296 |
| mim | 0 |
| check | 107 |
| again | 0 |
| pending | 0 |
| whole run | 992 |

The size and netlist steps take no time because `make` finds the committed sizing and netlists up to date and rebuilds nothing.

## Operating point of the schematic against the sizing

The operating-point bench (`benches/oppoint.sp`) simulates the schematic in the unity-gain follower at `vcm` at the nine corners, and `icepole check oppoint` compares every node, device current and saturation margin with the sizer's prediction. The run is CI's at commit 249b617, and its full table is `build/check/oppoint.md`, which CI prints. A simulated device current is the drain's terminal current, the channel's and the substrate current of impact ionization together, as the tables hold it.

| Corner | Tightest margin, simulated (mV) | Predicted (mV) | MB1, simulated (uA) | Predicted (uA) | MOP, simulated (uA) | Predicted (uA) | Supply, simulated (uA) | Predicted (uA) |
|---|---|---|---|---|---|---|---|---|
| `tt` | M8 108.0 | M7 110.3 | 5.600 | 5.658 | 132.3 | 134.1 | 334.3 | 337.9 |
| `ss_cold` | M8 79.3 | M7 82.7 | 4.211 | 4.261 | 92.2 | 91.2 | 240.5 | 240.5 |
| `ss_hot` | M8 153.2 | M7 157.5 | 7.230 | 7.286 | 168.3 | 167.3 | 423.6 | 424.3 |
| `ff_cold` | M8 93.1 | M7 93.8 | 5.194 | 5.265 | 117.0 | 122.0 | 303.6 | 311.6 |
| `ff_hot` | M10 78.1 | M10 76.1 | 8.757 | 8.827 | 212.4 | 217.5 | 529.5 | 537.4 |
| `sf_cold` | M8 80.6 | M7 79.4 | 4.369 | 4.439 | 94.19 | 99.26 | 250.3 | 259.0 |
| `sf_hot` | M5 85.5 | M5 85.0 | 7.354 | 7.425 | 175.6 | 180.8 | 441.2 | 449.8 |
| `fs_cold` | M8 85.3 | M3 84.5 | 4.442 | 4.482 | 106.6 | 104.8 | 266.5 | 263.7 |
| `fs_hot` | M10 96.6 | M10 90.6 | 7.449 | 7.493 | 186.0 | 184.5 | 456.6 | 455.2 |

MB1 carries the reference current. The supply is the sum of the currents drawn from `vdd` by the devices the sizer counts, and the bench's own `vdd` source, which also carries the substrate current of the PMOS devices whose well sits on `vdd`, agrees with it within 0.3 uA at every corner. No device that must stay saturated leaves saturation at any corner, and the start-up devices keep their rules everywhere.

| Bound | Items beyond it |
|---|---|
| node, 20 mV | 0 of 216 |
| device current, 5 % | 12 of 297 |
| saturation margin, 20 mV | 0 of 198 |
| margin below zero | 0 |
| MS1, MS2, MS3 | 0 |

The twelve currents are MFP1, nearly off at 0.2 to 0.33 uA, at four corners, and the split of the output leg's floating source between MFP and MFN at the sf and fs corners, with MOP and MON 5.1 % low at `sf_cold`. The hand check, Operating point, lists them. `signoff/pending` carries the comparison as `icepole:hand_check:oppoint`.

`tests/test_oppoint.py` runs the bench at `tt` and `ss_cold` through `signoff sim` and simulates the input device M2 alone at the bias that the run found. Its ID and gm must agree with the run within 1 %. The same test holds the bench's `vdd` source to the sum of the channel and substrate currents of the devices on `vdd` within 1e-4, and at `ss_cold` finds the sum of the channel currents alone more than ten times further off.

## Central cells

The sign-off run of CI at the same commit passed DRC, LVS and extraction of the three central cells at their sized sizes.

| Cell | Size | Area (um2) | Wiring (fF) |
|---|---|---|---|
| `pair` | 1120/1 um a device, 224 fingers of 5 um in 8 rows | 6951.2 | 1605.4 |
| `ccomp` | Cc1 and Cc2 each two 21.76 um MIM squares | 2437.5 | 216.4 |
| `rbias` | 1.41 x 7.28 um | 126.8 | 1.98 |

`make check-mim` held the model's MIM parasitics to the extraction of `ccomp` within a factor of 1.25: 88.81 fF against 85.21 fF from `out` to each bottom plate, and 20.46 fF against 19.41 fF from each bottom plate to the substrate, for two units a capacitor.
