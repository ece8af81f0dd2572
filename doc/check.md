# Hand check

The hand check holds every prediction of the sizing against the benches on the schematic of `opamp` at the nine corners, and then takes each prediction to its bench in steps, so that a disagreement is traced to the input of the model that causes it. The figures below come from `icepole check` and `icepole check causes` run on the committed sizing at commit 38eec2a, and CI repeats both runs with the same figures.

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

The relations of the folded-cascode document, section III, are evaluated at `tt` from the sizing's device figures and held to the same runs:

| Figure | Relation | Hand | Bench | Bound |
|---|---|---|---|---|
| DC gain | gm1 (Rocas_n \|\| Rocas_p) (gm_MON + gm_MOP) (ro_MON \|\| ro_MOP), with Rocas_n = gm6 ro6 (ro4 \|\| ro2) and Rocas_p = gm10 ro10 ro8 | 100.7 dB | 99.08 dB | 6 dB |
| unity-gain frequency | gm1 / (2 pi Cc) | 15.13 MHz | 14.18 MHz | factor 1.5 |
| phase margin | 90 deg - 2 atan(fu / fp2,3), fp2,3 = sqrt(gm2 gmc / (C1 CL)) / 2 pi | 65.39 deg | 64.69 deg | 15 deg |
| slew rate | Is / Cc | 9.708 V/us | 8.525 V/us | factor 1.5 |
| input noise | the noise relation of the sizer | 18.98 nV/rtHz | 17.65 nV/rtHz | factor 1.3 |
| supply current | the sizer's operating point | 325.1 uA | 313.0 uA | factor 1.15 |
| reference current | the sizer's operating point, MB1 | 5.721 uA | 5.696 uA | factor 1.15 |
| offset sigma | the offset relation of the sizer | 1.048 mV | 1.332 mV | factor 1.5 |

In the phase-margin relation gm2 is gm of MOP and MON together, gmc of M6 and M10 together, C1 the capacitance of `x2` and `y2` besides Cc from the sizer's small-signal model (2145 fF), and the non-dominant pair is taken as two poles at its natural frequency (69.3 MHz). Every relation holds at `tt`.

Each figure beyond its bound is a disagreement, and each must stand in `signoff/pending` as `icepole:hand_check:FIGURE` with both figures and the corner. A disagreement without its row, or a row without its disagreement, fails the command, so the list follows the design.

## Separating the causes

`icepole check causes` reads the same runs and takes each figure from the prediction to the bench in steps. Each step changes one kind of input of the model, and the last step reproduces the bench, so every part of a disagreement is assigned to one step. It writes `build/check/causes.md` and `causes.json`.

The devices come from a second simulation of each device of the sizing alone (`icepole.isolated`), at the bias that the operating-point bench found at that corner, with its own W, L, fingers and junction areas, one ngspice process a corner. It prints every small-signal figure, the whole charge matrix dQx/dVy, and the drain's terminal conductance with and without the substrate current of impact ionization (a central difference of 5 mV in VDS).

| Loop step | The model's input that changes |
|---|---|
| sized | none: the sizer's operating point, tables and passives |
| passives | the MIM bottom plate and the wiring between the plates taken out, which the schematic lacks |
| operating point | the tables read at the node voltages of the operating-point bench |
| conductances | gm, gds and gmb of each device alone at that bias |
| capacitances | its capacitances too, in the model's convention of one capacitance between two terminals |
| charges | ngspice's whole charge matrix, and the loop opened at `out` as the loop bench opens it |
| impact ionization | the slope of `isub` in VDS, from drain to body |
| bias lines | every node of the block a node of the model, the bias lines held by their own devices |

The charges and the loop break are one step, because the pair's gate charge couples `out` to `t` and `x1` across either break, and either change alone moves the loop further than both together. The currents go through the sized value, the tables at each device's simulated bias, the channel current that the bench probes, and the drain's terminal current. The offset goes through the sizer's relation, one mismatch coefficient a kind pooled from the characterisation's pair runs at ten seeds (400 pairs a length), and the simulated gm ratios.

The last loop step reproduces the loop bench within 0.11 deg of phase margin, 0.2 % of unity-gain frequency, 0.08 dB of gain margin and 0.06 dB of DC gain at every corner, so the steps account for the whole of each loop disagreement.

## Disagreements

Each table gives the corners beyond the bound, and the step that moves the figure most. The runs are those named at the top.

### Phase margin

| Corner | Predicted | Simulated | Passives | Operating point | Capacitances | Bias lines |
|---|---|---|---|---|---|---|
| `ff_hot` | 56.59 | 48.99 | -1.74 | -2.35 | +2.29 | -6.35 |
| `sf_hot` | 62.71 | 55.41 | -1.41 | -1.69 | +2.11 | -5.83 |
| `ss_hot` | 69.35 | 66.09 | -1.05 | -0.39 | +1.66 | -3.10 |
| `tt` | 66.85 | 64.69 | -1.29 | -1.01 | +1.52 | -2.15 |
| `fs_hot` | 64.08 | 62.07 | -1.36 | -0.57 | +1.91 | -2.86 |

The cause is the bias lines, which the stability model grounds (design review, finding 29). Holding every line but one, `vbp2` alone costs 4.3 to 5.5 deg at every corner (`vbp2` is held by MPB3, a 1.02/2 um diode, and carries the gates of M9 and M10), `vbn2` gives back 0.8 to 1.5 deg at seven corners and costs 1.7 and 1.3 deg at `ff_hot` and `sf_hot`, and every other line moves the margin by less than 0.5 deg. The model's own errors partly cancel: the MIM parasitics that it adds cost 1.0 to 1.7 deg that the schematic does not have, the tables' capacitances at the same bias cost 1.5 to 2.3 deg that ngspice's do not, among them the drain junction, which the tables' drain capacitance already holds in part and the model adds again (M2's drain to body 309 fF in the model against 212 fF from ngspice at `tt`; this run does not split that step further), and the operating point of the bias lines (finding 30) costs up to 2.4 deg.

### Unity-gain frequency

| Corner | Predicted | Simulated | Passives | Operating point | Charges | Bias lines |
|---|---|---|---|---|---|---|
| `sf_cold` | 14.14 | 13.22 | +0.62 | -0.50 | -0.99 | -0.34 |
| `tt` | 15.07 | 14.18 | +0.65 | -0.19 | -1.00 | -0.53 |
| `ff_cold` | 19.19 | 18.15 | +0.90 | -0.10 | -1.24 | -0.64 |

The largest step is the charges: the sizer's model puts the gate capacitance of M1 on `out` as capacitances between terminal pairs, where ngspice's charge partition and the bench's break at `out` give the pair's gate charge another path. The bias lines add to it, and the MIM parasitics that the model adds but the schematic lacks work the other way (4 to 5 %).

### DC gain

| Corner | Predicted | Simulated | Operating point | Conductances | Impact ionization |
|---|---|---|---|---|---|
| `ss_cold` | 104.8 | 83.07 | -2.93 | -0.90 | -17.96 |
| `sf_hot` | 87.43 | 80.58 | -3.38 | -3.48 | 0 |
| `ff_hot` | 87.26 | 81.00 | -3.48 | -2.79 | 0 |
| `ff_cold` | 104.7 | 99.16 | -2.60 | -2.90 | 0 |
| `fs_cold` | 103.9 | 98.48 | -4.28 | -1.10 | -0.02 |
| `sf_cold` | 104.6 | 100.5 | -2.90 | -1.19 | -0.03 |
| `tt` | 102.9 | 99.08 | -0.68 | -3.12 | -0.01 |

At `ss_cold` the cause is impact ionization (finding 31), confirmed by the project's own run: M10 alone at its `ss_cold` bias carries 0.106 uA of `isub` beside 51.2 uA, its drain's terminal conductance is 4.220 uS against a `gds` of 3.592 uS, and with that 0.63 uS from drain to body the model reads 83.02 dB against the bench's 83.07. In a trial of the same run, not kept, the slope added to `gds` instead, from drain to source, cost only 1 dB, because the cascode then multiplies it away. The substrate current leaves through the body, so it lands directly on `gp`. At the other corners two causes share the loss. The operating point is the bias lines' (finding 30), which leave M5 and M6 11 to 39 mV from triode at `ff_hot` and `sf_hot`. The conductances are the tables' at the same bias: their `gds` is 25 % low for M3 and M4 and 34 % low for M7 and M8 at `tt`. These four sit at a VDS of 0.43 to 0.44 V (M7 and M8 54 mV above VDSAT, M3 and M4 160 mV), between the tables' VDS points of 0.3 and 0.5 V, where `gds` falls steeply: a trial sweep, not kept, of a 10 um device at L = 3.31 um and VSG = 1.443 V at `tt` gave 11.5 uS at 0.3 V, 1.98 uS at 0.433 V and 0.97 uS at 0.5 V, where the tables give 1.30 uS at 0.433 V. That is a fault of the tables' grid, not of the finger width, since these devices have fingers of 5.0 to 5.1 um.

### Gain margin

| Corner | Predicted | Simulated | Capacitances | Charges | Bias lines |
|---|---|---|---|---|---|
| `ss_hot` | 15.76 | 12.80 | +0.56 | -0.74 | -2.13 |
| `ss_cold` | 16.89 | 14.03 | +0.27 | -0.34 | -2.61 |
| `tt` | 15.12 | 12.89 | +0.39 | -0.41 | -1.62 |
| `fs_cold` | 15.64 | 13.57 | +0.26 | -0.02 | -1.55 |

The cause is the bias lines (finding 29).

### Supply current

| Corner | Predicted | Simulated | Operating point | Same bias | Impact ionization |
|---|---|---|---|---|---|
| `sf_cold` | 249.5 | 222.0 | -25.8 | -1.6 | 0 |
| `ff_cold` | 304.2 | 275.1 | -27.9 | -1.1 | 0 |
| `ss_hot` | 374.1 | 413.3 | +39.1 | -0.9 | +1.0 |
| `ss_cold` | 210.7 | 224.6 | +14.8 | -1.9 | +0.6 |

Figures in uA. The cause is the operating point. At `sf_cold` and `ff_cold` it is the output current, 25 % under prediction, which follows `vpf` and `vnf` from the translinear replicas: MONR (0.56 um finger), MOPR (1.29 um) and MFNR (2.39 um) carry 45, 39 and 30 % other currents at their own simulated bias than the tables give, because the kit bins by finger width and the tables hold 5 um fingers (finding 30). At the ss corners it is the bias current, raised by MB3's substrate current (finding 32) through the beta multiplier, and each branch's own `isub` adds under 1 uA.

### Reference current

| Corner | Predicted | Simulated | Operating point | Same bias | Impact ionization |
|---|---|---|---|---|---|
| `ss_hot` | 6.581 | 7.453 | +0.556 | -0.171 | +0.487 |
| `ss_cold` | 3.777 | 4.145 | +0.243 | -0.131 | +0.256 |

Figures in uA, through MB3, whose drain current MB1 carries. MB3 at a VSD of 2.35 V carries 0.256 uA of `isub` beside 3.889 uA at `ss_cold`, and its terminal conductance is 0.547 uS against a `gds` of 0.246 uS (finding 32). The operating point's share is the beta multiplier's response to that current: the loop settles higher when MB1 receives more than MB2's leg. The sizer's solver has no `isub`, so this run does not split the operating point's share further.

### Offset sigma

| Corner | Predicted | Simulated (40) | Pooled coefficient | Simulated gm | 300 samples |
|---|---|---|---|---|---|
| `ss_hot` | 1.027 | 1.341 | 1.100 | 1.111 | 1.220 |
| `ss_cold` | 1.177 | 1.529 | 1.279 | 1.288 | 1.396 |
| `tt` | 1.048 | 1.332 | 1.126 | 1.127 | 1.216 |

Every corner is beyond 15 %, by 25 to 31 %. Three causes multiply. The tables' coefficient is one 40-pair sample at each length: pooled over ten seeds the pfet's figure is 15.6 to 18.6 mV um at the ten lengths and 17.01 in all, and the nfet's 11.2 to 11.8 and 11.52, while the tables hold 19.32 at the pair's 1 um, 15.00 at the mirror's 3.31 um and 10.08 at the sinks' 8 um. The kit's threshold mismatch depends on W L alone, so one coefficient a kind is right, and it raises the prediction by 5 to 9 %. The simulated gm ratios change it by under 2 %. The rest is the bench: the 40 seeds read 8.6 to 9.9 % above 300 samples of the same bench at every corner (the 300-sample column is `signoff sim signoff/opamp.toml offset --schematic --samples 300` at commit b6094a6, on the same design), and the 300 samples stand 6 to 10 % above the pooled relation, of which a trial at b6094a6, not kept, gave the mirror's threshold sensitivity 6.5 % above its gm ratio. That last part is not traced here.

### Operating point

94 of 216 nodes, 99 of 297 currents and 131 of 198 saturation margins are beyond their bounds, and no start-up rule and no margin below zero. The same-bias comparison separates the causes device by device:

| Device | Finger (um) | Current at the same bias | gds at the same bias |
|---|---|---|---|
| MONR | 0.56 | -45 % (`sf_cold`) | -35 % |
| MOPR | 1.29 | -39 % (`fs_cold`) | -29 % |
| MFNR | 2.39 | +30 % (`fs_cold`) | -60 % (`sf_hot`) |
| MPB3 | 1.02 | -21 % (`ff_cold`) | -57 % (`ff_hot`) |
| MNB2 | 1.48 | +17 % (`ss_cold`) | -55 % (`ff_cold`) |
| M7, M8 | 5.10 | under 2 % | -34 % (`tt`) |
| M3, M4 | 5.03 | under 2 % | -25 % (`tt`) |

The devices with fingers outside the tables' bin set `vbp2`, `vbn2`, `vpf` and `vnf` wrong (finding 30), and the nodes and margins follow. The device currents add the solver's `x2` and `y2` taken equal to `x1` and `y1` and, at the ss corners, `isub`. MS1, whose table is its own, reads 144 % high at `ss_hot` at the same bias, and the start-up rules still hold there.

## What the repairs need

| Cause | Figures | Repair |
|---|---|---|
| bias lines grounded in the stability model, `vbp2` above all | phase margin, gain margin, unity-gain frequency | every line a node of the model, and a bypass capacitor where a line costs more than 0.5 deg |
| fingers outside the tables' bin | operating point, supply, DC gain | unit fingers of one width a kind |
| `isub` left out of the tables | DC gain at `ss_cold`, reference and supply currents at the ss corners | terminal current and conductance in the tables, the slope from drain to body in the model |
| the tables' VDS grid at the saturation edge | DC gain, gds of M3, M4, M7, M8 | VDS points between 0.3 and 0.5 V, or more room above VDSAT |
| the tables' mismatch coefficient a 40-pair sample a length | offset sigma | one coefficient a kind from many pairs |
| the drain junction counted twice, MIM parasitics on the schematic's prediction, the charge matrix and the loop break | phase margin, unity-gain frequency | the model's capacitances as ngspice's, and the schematic's prediction without the layout's parasitics |
