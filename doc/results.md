# Results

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
