# Hand relations, stability model and worst-corner reporter

The sizer stands on three models of `opamp`. The hand relations (`icepole.hand`) are the closed-form relations of section III of *Folded-cascode op-amp with class-AB output, indirect and Miller compensation compared*, extended by the noise and offset terms of every device that adds to them. The stability model (`icepole.stability`) is a nodal small-signal model of the unity-gain follower, which the sizer uses for the loop because the document's pole relation has no load term. The worst-corner reporter (`icepole.report`) picks the corner that binds each row. All three take plain numbers in SI units, so the sizer fills them from the tables of one corner and temperature.

## Hand relations

| Figure | Relation | Function |
|---|---|---|
| unity-gain frequency | fun = gm1 / (2 pi Cc) | `unity_gain_frequency` |
| slew rate | SR = Is / Cc, with Is the tail current | `slew_rate` |
| dominant pole | fp1 = 1 / (2 pi gm2 R1 R2 Cc) | `dominant_pole` |
| non-dominant pair, as the document gives it | fp2,3 = sqrt(gm2 gmc / (Cc C1)) / 2 pi | `nondominant_pair` |
| non-dominant pair with the load | fp2,3 = sqrt(gm2 gmc / (C1 CL)) / 2 pi | `nondominant_pair_loaded` |
| cascode resistance | Rocas = gm ro ro_source, with ro_source = ro unless given | `cascode_resistance` |
| DC gain | A = gm1 (Rocas_n \|\| Rocas_p) (gm_on + gm_op) (ro_on \|\| ro_op) | `dc_gain` |
| input noise | see below | `input_noise` |
| offset sigma | see below | `offset_sigma` |

R1 is Rocas_n || Rocas_p and R2 is ro_on || ro_op, the output resistances of MON and MOP. Every input must be a positive finite number, and anything else raises `HandError`.

The input-referred noise density counts the pair (M1, M2), the sinks (M3, M4) and the mirror sources (M7, M8). Each device adds its gate noise, weighted by (gm / gm1)^2, and each appears twice:

en^2 = 2 sum over pair, sink and mirror of (gm / gm1)^2 [4 k T gamma / gm + flicker_k / (W L 1 kHz) (1 kHz / f)^flicker_af]

gamma, `flicker_k` and `flicker_af` come from the noise table of the device's kind, corner, temperature, length and gm/ID (`hand.from_tables`), so the flicker term is taken at the row's frequency with the table's own exponent. The cascodes, the tail and the floating sources are left out, because their noise reaches the output degenerated or as common mode.

The offset sigma uses the same weights with the pair-difference coefficient `avt` of the mismatch table:

sigma^2 = avt_p^2 / (W1 L1) + (gm3 / gm1)^2 avt_n^2 / (W3 L3) + (gm7 / gm1)^2 avt_p^2 / (W7 L7)

Only threshold mismatch is counted, because the tables hold no current-factor mismatch.

### Worked example

Section IV of the document gives gm1 = gmn = gmc = 2.4 mA/V, ron = 17.5 kOhm, romon = 2.33 kOhm, romop = 4.53 kOhm, gmp = 2.0 mA/V, gm2 = 4.0 mA/V and rop = 34 kOhm. The document gives no Cc, so Cc is taken from its unity-gain frequency gm1 / (2 pi Cc) = 524.7 MHz (section V). `icepole hand` prints the table below.

| Figure | Relations | Document |
|---|---|---|
| DC gain | 79.14 dB (9062) | 79.2 dB |
| fp1 | 63.7 kHz | 100 kHz |
| fp2,3 without load | 1.719 GHz | 1.35 GHz |
| fp2,3 with 5 pF | 656.0 MHz | not given |
| C1 | 113 fF, taken from the document | 113 fF |
| Cc | 728 fF, from the unity-gain frequency | not given |

The gain is held to the document's figure within 0.5 dB (`tests/test_hand.py`). The pole figures are printed only. They depend on the Cc that the document leaves out, and with a 5 pF load the pair falls well below the document's relation (design review, finding 2).

## Stability model

`stability.follower(devices, passives)` builds the unity-gain follower as nodal matrices G and C of the whole block. Every device of the bias generator, of the cascode and replica bias and of the amplifier is a node-to-node model with gm, gds less the slope of the substrate current, that slope (gsub) from drain to body, gmb, its whole charge matrix (cgg, cgd, cgs, cdg, cdd, cds, csg, csd and css from the tables, with the body row and column taken from zero sums) and the junction capacitance of its drain and source areas. The beta multiplier's resistor sits between `rb` and `vss`, and a bypass capacitor of the sizing adds its gate capacitance from its line to its rail. The start-up devices are left out, since MS2 is off and MS3 holds `st` at `vss` in deep triode. Only the supplies, ground and `inp` are AC ground, so every bias line (`vbp`, `vbn`, `vbn1`, `vbn2`, `vbp2`, `vpf`, `vnf`) and the inner nodes of the bias cell are nodes of the model (design review, finding 29).

| Passive | Between |
|---|---|
| `cc1`, `cc2` | `out` and `x2`, `out` and `y2` |
| `cc1_coupling`, `cc2_coupling` | the same nodes, the plate wiring that the kit's two-terminal MIM model lacks, zero for the schematic |
| `cc1_bottom`, `cc2_bottom` | `x2` and `y2` to ground, the bottom plates, zero for the schematic |
| `rb` | `rb` and `vss` |
| `cload`, `out_extra` | `out` to ground |

`circuit.loop_passives` gives the schematic's passives unless it is asked for a drawn block, since the block is signed off on its schematic until it is laid out.

M2 drains into `x2`, the fold node of the output leg, and its gate is `inp`. A rise of `inp` lowers the current of M2, so M6 pulls `gn` and `gp` down and the output stage drives `out` up. The inverting input `inn` is therefore on M1 in the mirror leg. The loop is broken between `out` and the gate of M1 and the loop gain is taken there by Middlebrook's double injection, a voltage and a current injection as the loop bench takes them, on a grid from 1 Hz to 100 GHz with 200 points a decade. Poles and zeros come from `scipy.linalg.eig` on the matrix pencil of the open loop with `inn` driven. `stability.line_costs` holds each bias line at AC ground in turn in the same solve and gives the phase margin that the line's impedance costs.

`stability.margins` reads the loop gain as follows:

- the DC gain is the magnitude at the lowest grid point, whose phase must be within 90 degrees of 0, or else the loop is positive feedback and an error;
- every 0 dB crossing is found by linear interpolation in log f, and the phase margin is the least of 180 degrees plus the phase over all of them, taken within one turn (-180 to 180 degrees, so a phase that has risen to +150 degrees gives -30), with the frequency where it falls;
- the unity-gain frequency is the first crossing;
- every crossing of -180 degrees (and of -540 degrees and so on, and of +180 degrees for a phase that rises) of the unwrapped phase gives a gain margin, and the least is reported, or infinity with a note when the phase never gets there on the grid;
- a loop gain that never crosses 0 dB raises `StabilityError` naming the case.

A loop with little damping crosses 0 dB more than once (design review, finding 1), so only the least margin is reported.

### Checks

| Case | Held to | Seen |
|---|---|---|
| two-pole loop, 60 dB, poles at 10 kHz and 20 MHz | exact unity-gain frequency and phase margin, 1 % and 0.5 degree | 9.1018 MHz and 65.593 degrees against 9.1018 MHz and 65.593 degrees |
| poles of the same loop | -p1 and -p2 within 0.1 % | within 0.1 % |
| three 0 dB crossings, two -180 degree crossings, each in both orders | the crossing with the least margin is reported | as held |
| worked example of the document, C1 = 113 fF at the stage output, Cc = 728 fF, CL = 5 pF | DC gain of `icepole.hand` within 1 dB, and its change with ron halved | 79.19 dB against 79.14 dB |
| mirror gate capacitance of 100 fF on M7 and M8 | a pole near gm7 / (Cgs7 + Cgs8) and a zero at about twice it | as held |

In the worked example the model finds the non-dominant pair at -638 +- j695 MHz (943 MHz in magnitude), between the loaded relation (656 MHz) and the document's (1.719 GHz). With gmc equal to gm1 and the 5 pF load, the phase margin is 42.9 degrees at 522 MHz and the gain margin 6.7 dB at 941 MHz, the pattern of finding 1. These figures come from `tests/test_stability.py`.

## Worst-corner reporter

`report.worst(row, values, minimum, maximum, corners)` takes one value per corner of a row and returns the worst value with its corner, the least and greatest values with theirs, and the margin. The worst is the least value for a min row and the greatest for a max row. A row with both bounds reports the side with less margin, and the min side when the two margins are equal. The margin is in the row's unit and positive when the row is met. When two corners tie, the one listed first in `corners` is reported. A row without a bound gives only its least and greatest values.

A missing corner, a corner that is not in `corners`, a NaN or infinite value, an empty set and a min above its max raise `ReportError`. `report.table` writes the rows as a markdown table for the sizing report. The reporter judges only the sizer's predictions, never the results of the sign-off command.

The fault `worst_corner_swap` (`tests/faults/worst_corner_swap.patch`) reverses the reporter's choice of worst value. `signoff run` plants it in a copy and runs `make check-report`, whose tests must fail on it.
