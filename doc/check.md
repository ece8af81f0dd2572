# Hand check

The hand check holds every prediction of the sizing against the benches on the schematic of `opamp` at the nine corners, and then takes each prediction to its bench in steps, so that a disagreement is traced to the input of the model that causes it. The figures below come from `icepole check` and `icepole check causes` in CI's run on a clean clone at commit 249b617, on the committed sizing.

## The check

`icepole check` runs the oppoint, bias, loop, noise, supply, offset and slew benches one after another through `signoff sim signoff/opamp.toml BENCH --schematic`, each at the nine corners, and reads each run's `values.csv` and the operating-point bench's run folders. It writes `build/check/check.md` and `check.json`, and beside them the operating-point comparison of the netlist step (`oppoint.md`) and the reference-current comparison (`bias.md`). `--no-run` reads the last runs instead.

| Prediction of the sizer, at every corner | Bench figure | Bound |
|---|---|---|
| phase margin, `loop.pm_deg` | `loop.pm_deg` | 2 deg |
| unity-gain frequency, `loop.ugf_mhz` | `loop.ugf_mhz` | 5 % |
| DC gain, `loop.dc_gain_db` | `loop.gain_db` | 3 dB |
| gain margin, `loop.gm_db` | `loop.gm_db` | 2 dB |
| input noise at 100 kHz, `noise_nv` | `noise.vn_100k_nv` | 10 % |
| supply current, `currents.supply` | `supply.idd_ua` | 5 % |
| reference current, `currents.mirror_left` (MB1) | `bias.iref_ua` | 5 % |
| offset sigma, `offset_mv` | sigma of the 40 samples of `offset.vos_mv` | 15 % |
| slew rate, `slew_vus` | `slew.slew_vus`, the slower edge | factor 1.5 |
| nodes, device currents and saturation margins | the operating-point bench | 20 mV, 5 %, 20 mV and never below zero, the start-up devices by their own rules |

The plan gives the slew rate no bound at every corner, so the factor of its hand relation holds it there. A missing value, a corner missing from a run, a unit or netlist other than the expected one, an offset row that is not the sigma of 40 samples, and a garbled file are errors, and the command then exits 1. A gain margin that the sizing predicts as none (no -180 degree crossing) stands as a disagreement.

`check.md` opens with a summary of each figure at the corner furthest over or nearest its bound, the counts of the operating-point comparison, and the disagreements.

| Figure | Bound | Corners beyond | Worst corner | Predicted | Simulated | Difference |
|---|---|---|---|---|---|---|
| phase margin | 2 deg | 0 | `fs_cold` | 67.1 deg | 67.61 deg | +0.515 deg |
| unity-gain frequency | 5 % | 0 | `ss_cold` | 10.99 MHz | 10.86 MHz | -1.22 % |
| DC gain | 3 dB | 0 | `fs_cold` | 120.8 dB | 119.7 dB | -1.1 dB |
| gain margin | 2 dB | 0 | `sf_cold` | 17.65 dB | 16.44 dB | -1.21 dB |
| input noise | 10 % | 0 | `ff_cold` | 16.26 nV/rtHz | 15.01 nV/rtHz | -7.71 % |
| supply current | 5 % | 0 | `sf_cold` | 259 uA | 250.3 uA | -3.38 % |
| reference current | 5 % | 0 | `sf_cold` | 4.439 uA | 4.369 uA | -1.57 % |
| offset sigma | 15 % | 9 | `fs_cold` | 1.105 mV | 1.335 mV | +20.81 % |
| slew rate | factor 1.5 | 0 | `sf_hot` | 12.85 V/us | 9.087 V/us | x 0.707 |

| Operating-point rule | Beyond | Of |
|---|---|---|
| node, 20 mV | 0 | 216 |
| device current, 5 % | 12 | 297 |
| saturation margin, 20 mV | 0 | 198 |
| margin below zero | 0 | 198 |
| MS1 current, MS2 leak, MS3 hold | 0 | 9 each |

The relations of the folded-cascode document, section III, are evaluated at `tt` from the sizing's device figures and held to the same runs.

| Figure | Relation | Hand | Bench | Bound |
|---|---|---|---|---|
| DC gain | gm1 (Rocas_n \|\| Rocas_p) (gm_MON + gm_MOP) (ro_MON \|\| ro_MOP), with Rocas_n = gm6 ro6 (ro4 \|\| ro2) and Rocas_p = gm10 ro10 ro8 | 115.1 dB | 117.6 dB | 6 dB |
| unity-gain frequency | gm1 / (2 pi Cc) | 14.95 MHz | 14.12 MHz | factor 1.5 |
| phase margin | 90 deg - 2 atan(fu / fp2,3), fp2,3 = sqrt(gm2 gmc / (C1 CL)) / 2 pi | 72.76 deg | 66.66 deg | 15 deg |
| slew rate | Is / Cc | 9.625 V/us | 7.793 V/us | factor 1.5 |
| input noise | the noise relation of the sizer | 19.22 nV/rtHz | 17.91 nV/rtHz | factor 1.3 |
| supply current | the sizer's operating point | 337.9 uA | 334.3 uA | factor 1.15 |
| reference current | the sizer's operating point, MB1 | 5.658 uA | 5.600 uA | factor 1.15 |
| offset sigma | the offset relation of the sizer | 1.057 mV | 1.249 mV | factor 1.5 |

In the phase-margin relation gm2 is gm of MOP and MON together (2421 uS), gmc of M6 and M10 together (1325 uS), and C1 the capacitance of `x2` and `y2` besides Cc from the sizer's small-signal model with the schematic's passives (1669 fF), so it holds the devices' charges and junctions at the two nodes and no MIM bottom plate. The non-dominant pair is taken as two poles at its natural frequency (98.67 MHz). Every relation holds at `tt`.

Each figure beyond its bound is a disagreement, and each must stand in `signoff/pending` as `icepole:hand_check:FIGURE` with both figures and the corner. A disagreement without its row, or a row without its disagreement, fails the command, so the list follows the design.

## Separating the causes

`icepole check causes` reads the same runs and takes each figure from the prediction to the bench in steps. Each step changes one kind of input of the model, so every part of a disagreement is assigned to one step, and a gap that the last step leaves is named as an element the model lacks. It writes `build/check/causes.md` and `causes.json`.

The devices come from a second simulation of each device of the sizing and each bypass device alone (`icepole.isolated`), at the bias that the operating-point bench found at that corner, with its own W, L, fingers and junction areas, one ngspice process a corner. It prints every small-signal figure, the whole charge matrix dQx/dVy, and the drain's terminal conductance with and without the substrate current of impact ionization (a central difference of 5 mV in VDS).

| Loop step | The model's input that changes |
|---|---|
| sized | none: the sizer's operating point, tables and the schematic's passives, every node of the block but `st` a node, the bypass devices on their lines, the slope of `isub` from drain to body, and the loop taken by double injection as the loop bench takes it |
| operating point | the tables read at the node voltages of the operating-point bench |
| conductances | gm, gmb, the drain's terminal conductance and its `isub` slope of each device simulated alone at that bias |
| capacitances | the charge block and the junctions of each device and bypass device simulated alone, from ngspice's whole charge matrix |

The currents go through the sized value, the tables at each device's simulated bias, and the drain's terminal current at that bias as the operating-point bench probes it. The offset goes through the sizer's relation, one mismatch coefficient a kind pooled over every length and seed of the characterisation's pair runs at ten seeds (1000 pairs a length), and the gm of pair, sinks and mirror from the operating-point bench.

The last loop step reproduces the loop bench within 0.09 deg of phase margin, 0.1 % of unity-gain frequency, 0.11 dB of gain margin and 0.1 dB of DC gain at every corner. No loop step moves a figure by more than 0.6 deg, 3.2 % or 1.2 dB. The largest is the operating point's at `sf_cold`, which moves the unity-gain frequency from 13.61 to 13.18 MHz before the conductances bring it to 13.43 MHz, and the conductances' at `fs_cold`, which take 1.2 dB of DC gain, where M3 and M4, the tightest devices there, read a `gds` 21.3 % low in the tables at their simulated bias.

`causes.md` also gives the phase margin with every bias line and inner node of the bias cell held at AC ground, with one line at a time free, and with all of them free, from the devices simulated alone. With every line free it agrees with the loop bench within 0.08 deg at every corner. Freeing `vbn2` alone raises the margin by 0.8 to 1.6 deg, and freeing `vbp2` alone, with its bypass capacitor, lowers it by 0.42 to 0.50 deg.

## Disagreements

Two items of `signoff/pending` remain, the offset sigma at every corner and twelve device currents of the operating point.

### Offset sigma

| Corner | Predicted | Simulated (40) | Pooled coefficient | Simulated gm |
|---|---|---|---|---|
| `tt` | 1.057 | 1.249 | 1.054 | 1.059 |
| `ss_cold` | 1.184 | 1.422 | 1.181 | 1.194 |
| `ss_hot` | 1.042 | 1.246 | 1.039 | 1.043 |
| `ff_cold` | 1.066 | 1.249 | 1.063 | 1.068 |
| `ff_hot` | 0.9336 | 1.112 | 0.9307 | 0.9341 |
| `sf_cold` | 1.128 | 1.321 | 1.126 | 1.134 |
| `sf_hot` | 0.9925 | 1.176 | 0.9896 | 0.9928 |
| `fs_cold` | 1.105 | 1.335 | 1.103 | 1.123 |
| `fs_hot` | 0.9876 | 1.183 | 0.9846 | 0.9893 |

Figures in mV. At every corner the bench reads 17.1 to 20.8 % above the prediction, beyond the 15 % bound. The pooled coefficient of ten seeds moves the prediction by about 0.3 % and the simulated gm ratios by under 2 %, so the rest is an element the model lacks.

Runs outside CI on the netlist of commit 249b617 at `tt` take it further.

| Run at `tt` | Figure |
|---|---|
| 300 samples of the offset bench | 1.185 mV, 12 % above the prediction of 1.057 mV |
| the sign-off's 40 seeds | 1.249 mV, 5 % above the 300 samples |
| offset for a 1 mV gate shift of each device, simulated | 1.000 (pair), 1.523 (sinks), 0.727 (mirror), 0.030 (M5, M6), 0.014 (M9, M10), under 0.002 for every other device |
| the sizing's gm ratios | 1.512 (sinks), 0.718 (mirror), within 1 % of the simulated sensitivities |
| the kit's threshold mismatch at each device's own size, 150 pairs each, over the tables' pooled coefficient | 1.03 (pair), 0.92 (sinks), 1.005 (mirror) |
| gate-voltage mismatch at each device's own current over its threshold mismatch | 1.006 (pair), 1.009 (sinks), 1.054 (mirror) |
| offset of a sample over the sum of its threshold shifts times the sensitivities, eight samples | 1.05 to 1.09 |

The relation's sensitivities and coefficients hold, and the 40 seeds account for 5 % of the gap. The rest shows per sample as an offset 5 to 9 % above the threshold shifts times their sensitivities, of which the mirror's gate-voltage mismatch at its current explains part. This is not traced further, and `signoff/pending` lists it as `icepole:hand_check:offset_sigma`.

### Operating point

Every node is within 20 mV and every saturation margin within 20 mV at every corner. Twelve device currents are beyond 5 %, all at the sf and fs corners.

| Device | Predicted | Simulated | Corner |
|---|---|---|---|
| MFP1 | 0.3316 uA | 0.2804 uA (-15.4 %) | `sf_cold` |
| MFP1 | 0.2691 uA | 0.2362 uA (-12.2 %) | `fs_cold` |
| MFP1 | 0.2201 uA | 0.2042 uA (-7.2 %) | `fs_hot` |
| MFP1 | 0.2412 uA | 0.2291 uA (-5.0 %) | `sf_hot` |
| MFN | 21.65 uA | 24.40 uA (+12.7 %) | `fs_cold` |
| MFN | 24.52 uA | 21.50 uA (-12.3 %) | `sf_cold` |
| MFN | 39.40 uA | 36.82 uA (-6.6 %) | `sf_hot` |
| MFN | 37.17 uA | 39.44 uA (+6.1 %) | `fs_hot` |
| MFP | 27.13 uA | 25.18 uA (-7.2 %) | `fs_cold` |
| MFP | 25.43 uA | 27.07 uA (+6.4 %) | `sf_cold` |
| MOP, MON | 99.26 uA | 94.19 uA (-5.1 %) | `sf_cold` |

MFP1 is nearly off, as the plan expects, and the relative bound takes its fractions of a microampere as it takes every other current. The other items are the split of the output leg's floating source between MFP and MFN, which moves with the skew of the sf and fs corners and with `gp` and `gn`, while their sum stays within 3 % of the prediction. The same-bias comparison of `causes.md` puts the tables' current at each device's simulated bias within -6.7 % (MFNR, `sf_cold`) and +7.1 % (MB2, `sf_cold`) of the model's for every unit-finger device but MFP1, which reads 29.9 % high at `sf_cold`. The solver also solves the mirror leg's floating source and the output stage in turn within each sweep and takes `x2` and `y2` equal to `x1` and `y1`, which this run does not separate from the tables' share. MS1, whose table is its own, reads 144 % high at `ss_hot` at the same bias in that comparison, and its rule against the bench holds at every corner. `signoff/pending` lists the comparison as `icepole:hand_check:oppoint`.

## Repaired causes

The causes that the hand check found on the earlier sizing (the design review, findings 29 to 32 and causes C1 to C4) were repaired in the tables, the stability model and the sizer, and the run at commit 249b617 shows each repair.

| Cause | Repair | Figure in the run at 249b617 |
|---|---|---|
| bias lines grounded in the stability model, `vbp2` above all | every line a node of the model, a bypass capacitor on each line costing more than 0.5 deg | phase margin within 0.52 deg of the bench at every corner, and freeing `vbp2` costs 0.42 to 0.50 deg |
| fingers outside the tables' bin | unit fingers of 4 um (nfet) and 5 um (pfet) for every device but MS1 | every node within 20 mV, 12 of 297 currents beyond 5 % |
| `isub` left out of the tables | terminal current and conductance in the tables, the slope from drain to body in the model | DC gain within 1.1 dB and reference current within 1.6 % at every corner |
| the tables' VDS grid at the saturation edge (C1) | a VDS grid with points at 0.4 and 0.65 V | DC gain within 1.1 dB, M3 and M4 `gds` 21.3 % low at `fs_cold` |
| the tables' mismatch coefficient a 40-pair sample a length (C2) | one coefficient a kind pooled over 100 pairs at each of 14 lengths | the pooled coefficient of ten seeds moves the prediction by about 0.3 % |
| the MIM parasitics on the schematic's prediction (C3) | the schematic's passives by default | unity-gain frequency within 1.3 % at every corner |
| the drain junction counted twice, the charge matrix and the loop break (C4) | the charge block without the junctions, the whole charge matrix, double injection at the bench's break | the capacitances step moves the phase margin by at most 0.34 deg |
