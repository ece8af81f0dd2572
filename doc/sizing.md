# Sizing

`icepole size SPEC` sizes `opamp` to a specification and predicts every row of it at each corner. It reads the specification (a file in the schema of the locked limits file), the design targets in `specs/opamp.targets.toml`, the device tables and the passive tables, and writes `design/opamp.sizing.json` and `build/size/report.md`. `make size` runs it on `signoff/opamp.limits.toml`. The sizing is committed, and CI rebuilds it from source and fails when the rebuild differs. The sizer is the only writer of the file.

| Module | Contents |
|---|---|
| `icepole.size` | the passes, their steps and the choice of the pass the sizing keeps |
| `icepole.targets` | the design targets file and its errors |
| `icepole.design` | every device's size from the choices of a pass, at the design corner |
| `icepole.predict` | the predictions of every row at one corner |
| `icepole.record` | the sizing file |
| `icepole.sizing_report` | the report |

## The block

The sizer sizes every device of the block below. Node names are those of the stability model and of the netlist.

| Device | Kind | Drain, gate, source, body | Role |
|---|---|---|---|
| MB1 | nfet | vbn vbn vss vss | beta multiplier, diode, one nfet bias unit |
| MB2 | nfet | vbp vbn rb vss | beta multiplier, four times MB1's fingers (K = 4), RB from `rb` to `vss` |
| MB3, MB4 | pfet | vbn/vbp vbp vdd vdd | 1:1 mirror of the beta multiplier, MB4 the diode, one pfet bias unit each |
| MS1 | pfet | st vss vdd vdd | start-up pull-up, W = 0.42 um, L = 20 um |
| MS2 | nfet | vbp st vbn vss | start-up injector, off in operation |
| MS3 | nfet | st vbn vss vss | holds `st` low once the loop conducts |
| MPB1, MNB1 | pfet, nfet | vbn1 | source from `vbp` into a diode replica of the sinks at their length |
| MPB2, MNB2 | pfet, nfet | vbn2 | source into the NMOS cascode-gate diode |
| MNB3, MPB3 | nfet, pfet | vbp2 | sink from `vbn` under the PMOS cascode-gate diode |
| MNB4, MOPR, MFPR | nfet, pfet, pfet | vpf | translinear stack: replicas of MOP and MFP from `vdd`, sink from `vbn` |
| MPB5, MONR, MFNR | pfet, nfet, nfet | vnf | translinear stack: replicas of MON and MFN from `vss`, source from `vbp` |
| MCVBP2, MCVBN1 | pfet, nfet | vdd vbp2 vdd vdd, vss vbn1 vss vss | bypass capacitors of the committed sizing |
| MT | pfet | t vbp vdd vdd | tail |
| M1, M2 | pfet | x1/x2 inn/inp t t | input pair in its own well |
| M3, M4 | nfet | x1/x2 vbn1 vss vss | sinks |
| M5, M6 | nfet | gn1/gn vbn2 x1/x2 vss | NMOS cascodes |
| M7, M8 | pfet | y1/y2 gp1 vdd vdd | mirror sources |
| M9, M10 | pfet | gp1/gp vbp2 y1/y2 vdd | PMOS cascodes |
| MFP1, MFN1 | pfet, nfet | between gp1 and gn1 | floating source of the mirror leg |
| MFP, MFN | pfet, nfet | between gp and gn | floating source of the output leg |
| MOP, MON | pfet, nfet | out gp/gn vdd/vss | class-AB output |
| Cc1, Cc2 | MIM | out to x2, out to y2 | compensation |
| RB | `res_xhigh_po`, 1.41 um wide | rb to vss | beta-multiplier resistor |

## Unit fingers and ratios

Every device except MS1 is drawn in whole unit fingers of the tables, 4 um for the nfet and 5 um for the pfet (the characterisation, Unit fingers), so each device reads the model bin that the tables were swept in. Every ratio of currents is a ratio of finger counts at one length.

| Branch | Drawn as |
|---|---|
| bias units | MB3, MB4, MPB1, MPB2 and MPB5 are one pfet unit, MB1, MNB3 and MNB4 one nfet unit, each carrying one reference current at the gm/ID of its group |
| MB2 | four times MB1's fingers |
| tail MT | a whole number of the pfet unit's fingers at its length |
| sinks M3, M4 | a whole number of times MNB1's fingers at the sinks' length |
| output devices and floating sources | a whole number of times their replica's fingers at the replica's length |
| MFN1, MFP1 | MFN1 at twice MFN's fingers and MFP1 as MFP, because `gp1` sits below `gp`, so MFP1 is nearly off and MFN1 carries most of the mirror leg |
| cascode-gate diodes MNB2, MPB3 | one reference current at the gate voltage the passes choose |

A device that would be narrower than one finger at its group's length is drawn as one finger at the longer length at which that finger carries its current, at the group's gm/ID or, for a cascode-gate diode, at its gate voltage, up to the group's longest length or 20 um. In the committed sizing this gives MNB2 4/14.56 um and MPB3 5/8.96 um.

Each translinear stack carries one reference current through one finger of each replica. The length of MOPR and MOP is the one at which one pfet finger reaches the output stage's gm/ID (9 for MOP, 10 for MON) at the density of one reference current a finger and a VDS of half the supply, and MOP is the whole number of fingers nearest the output current over the reference current. The output devices' length therefore sets their gm/ID, and the replica ratio is exact in fingers.

The pair is sized in whole units of its layout's pattern. Each row of its cell is ABBA or BAAB, so a device holds a multiple of 2 x rows fingers, and of the even row counts the one that gives the most nearly square cell is taken (a finger is L + 0.29 um wide and a row 7.705 um high, with a dummy finger at each row end and a dummy row above and below). The netlist step copies the row count and never rounds.

## Operating point at a corner

`icepole.circuit` solves the block in the unity-gain follower at `vcm`, at the process and temperature of the corner and with the resistor and capacitor of its passive corner. Each device current is the drain's terminal current from the tables at its own VGS, VDS and VSB, scaled by its width, so mirror errors from unequal drain voltages, the body effect of every stacked device and the substrate current are counted.

1. The beta multiplier is solved for the current of the resistor leg (the reference current), with the PMOS mirror's drain voltages and MB2's body effect.
2. The bias lines follow, then the cascode gates and the two translinear stacks.
3. The tail, the fold nodes, the mirror leg, the two floating sources and the output stage are swept together until no node moves by more than 10 uV, at most 40 times, and the solver stops with an error when they do not settle.
4. Within each sweep the output stage is solved for `gp` and `gn` such that the floating source carries the leg current and MOP and MON carry the same current into `out` at `vcm`. The quiescent current therefore comes from the tables at the output devices' own VDS.
5. The start-up node is where MS1 and MS3 carry the same current. Where MS3 holds it below the tables' least VDS (0.1 V), the node is reported at that bound and the leak of MS2 is taken there, which is an upper bound.

The solver takes `x2` and `y2` equal to `x1` and `y1`, `gp1` from the mirror source at the leg current, and `gn1` from the replica floating source carrying that current.

## Stability model

The loop model is the whole block at the corner's operating point. Every device of the bias generator, the cascode and replica bias and the amplifier is a device of the model, and RB a resistor, so `vbp`, `vbn`, `vbn1`, `vbn2`, `vbp2`, `vpf`, `vnf`, `pa`, `nb` and `rb` are nodes held only by their own devices. The start-up devices are left out, because MS2 is off and MS3 holds `st` at `vss`.

Each device carries gm, gmb, its drain's terminal conductance and its whole 4 x 4 charge matrix, whose gate, drain and source rows come from the tables' charge block and whose body row and column follow from zero sums. The slope of `isub` in VDS is stamped from drain to body, since the substrate current leaves through the body. The drain and source junctions come from the junction table at each node's reverse bias, for diffusion 0.29 um long per finger side as the PDK's layout convention draws it.

The loop gain is taken by double injection, a voltage and a current, at the break between `out` and M1's gate, as the loop bench takes it. The passives are those of the schematic, so the MIM capacitors have no bottom plate and no plate coupling, because the kit's MIM model has two terminals (design review, cause C3). `loop_passives(..., drawn=True)` adds both from the tables' MIM parasitics for a drawn block.

A bias line's cost is the phase margin with the line held at AC ground less the margin with it free (`circuit.line_costs`). A bypass capacitor is a MOS device with its gate on the line and its drain, source and body on a rail, so only its gate charge lands on the line.

| Line | Bypass device | Kind | Rail |
|---|---|---|---|
| `vbp` | MCVBP | pfet | `vdd` |
| `vbp2` | MCVBP2 | pfet | `vdd` |
| `vpf` | MCVPF | pfet | `vdd` |
| `vbn` | MCVBN | nfet | `vss` |
| `vbn1` | MCVBN1 | nfet | `vss` |
| `vbn2` | MCVBN2 | nfet | `vss` |
| `vnf` | MCVNF | nfet | `vss` |

## Predictions

Each row of the specification is predicted from its figure, so a specification with other row names sizes without changes.

| Figure | Prediction |
|---|---|
| `loop.gain_db` | loop gain of the stability model at 1 Hz |
| `loop.ugf_mhz` | first 0 dB crossing of the stability model |
| `loop.pm_deg` | least phase margin over all 0 dB crossings |
| `loop.gm_db` | least gain margin, none where the phase never reaches -180 degrees |
| `noise.vn_<f>_nv` | input noise of pair, sinks and mirror at f, with the tables' flicker exponent |
| `supply.idd_ua` | sum of the currents drawn from `vdd`, start-up included |
| `offset.vos_mv` with statistic sigma | offset sigma of pair, sinks and mirror, with the tables' pooled mismatch coefficient of each kind |
| `slew.slew_vus` (and its rise and fall) | tail current over Cc1 + Cc2 |
| `bias.iref_ua` | MB1's current |

Any other figure (PSRR, CMRR, settling, start-up, area) is written as "no prediction" and counts as unmet where its row binds. The worst-corner reporter picks each row's worst corner, least and greatest values and margin.

Noise figures are taken at the nearest noise point of the tables where a device's gm/ID lies outside them. The input pair runs in weak inversion at every corner, beyond the highest noise point, so its gamma and flicker coefficient are those of that point, and the sizing records a note for every such case. MS1 is narrower than the unit finger, so its current comes from the start-up table of the characterisation, which holds the one device of 0.42/20 um.

## Passes

The sizer runs the steps below once a pass, each driven by the worst corner of its row, and predicts every row at every corner after each pass. It prints one line a pass with its choices and the target figures.

1. The tail current from the noise row. The thermal part at the worst corner is scaled to leave the flicker part and the noise target, with the step damped to its square root.
2. The gate areas of pair, sinks and mirror from the offset row, aimed at 0.98 of the offset target. The areas are split so that their sum, weighted by a cost, is least for that aim. The mirror's cost starts at 1 and rises when the phase margin is short, because the mirror's gate capacitance at `gp1` forms a doublet near the unity-gain frequency.
3. Cc from the unity-gain row, aimed at the aim ratio times the limit at the worst corner.
4. When the phase margin is short, the mirror cost doubles first (up to 16), then the pair is shortened (down to 1 um), then the output current is raised while the supply target leaves more than 2 % of it as room, and last the aim ratio is lowered in steps of 0.05 down to 1.1. A margin above the window lowers the output current first. A short gain margin raises the output current into the same room.
5. The leg current from the cascode gm (M6 and M10 together) over gm1. The ratio rises by at most 10 % a pass toward what holds its floor of 3 at every corner, and while the supply target is missed it is pulled back by the supply's excess, again by at most 10 % a pass and never below what the floor needs.
6. The cascode gates, moved so that the least headroom above and below each cascode is equal over all corners. Where even that leaves less than the headroom target, the output device on that side is given a gm/ID lower by one (down to 4), which raises `gn` or lowers `gp`.
7. A bypass capacitor on every line whose cost exceeds 0.5 deg at any corner (below).
8. MS3, widened until at every corner it can sink four times MS1's current with the start-up node at 0.1 V, so the node stays below 0.1 V and MS2, whose source sits on `vbn`, is held off.
9. The pair, shortened while the tail lacks headroom.

The devices are then drawn from the choices at the design corner as above, and RB is found from the beta-multiplier equation on the tables for the reference current.

The passes stop when every target is met, when the choices move by less than 0.5 % from one pass to the next, or at the count of the targets file, and a pass whose sizes leave the tables or break the operating point ends them too. A run that settles keeps its last pass, unless an earlier pass had fewer binding rows unmet. Any other run keeps the pass with the fewest binding rows unmet and then the least sum of the targets' shortfalls, each relative to its goal. Every current, area and Cc is held within fixed bounds, so that an unreachable row cannot drive the sizes off the tables.

## Bypass capacitors

A line whose cost exceeds 0.5 deg at any corner gets a first capacitor of 4 unit fingers at L = 4 um. While the line still costs more than 0.5 deg, each pass multiplies its finger count by its greatest cost over an aim of 0.3 deg, by at most 2 and up to 160 fingers. A capacitor is never shrunk, so the passes settle. The length of 4 um keeps the corner of the channel's resistance with the gate capacitance far above the loop's frequencies.

## Targets

`specs/opamp.targets.toml` holds the design targets, which are not limits.

| Target | Value |
|---|---|
| phase margin at the worst corner | 60 to 65 deg |
| gain margin at the worst corner | at least 10 dB |
| unity-gain frequency at the worst corner | 1.3 times its limit, within 5 % |
| offset sigma at the worst corner | at most 0.8 times its limit |
| input noise at the worst corner | at most 0.9 times its limit |
| supply current at `ff_hot` | at most 0.9 times its limit |
| headroom of every device that must stay saturated | at least 50 mV at every corner |
| input common-mode ceiling | above the top of the slew bench's step (1.5 V) at every corner |
| gm of M6 and M10 together over gm1 | at least 3 at every corner |
| cost of each bias line | at most 0.5 deg at every corner |

The first pass starts from a reference current of 5 uA, a tail of 36 uA, a cascode ratio of 4, an output current of 90 uA, a Cc of 3.9 pF and a pair length of 1 um, at a design corner of `tt`, and the passes end at 24. Each group of devices is drawn at its gm/ID and length at the design corner.

| Group | gm/ID (1/V) | Length (um) |
|---|---|---|
| PMOS bias unit | 12 | 2 |
| NMOS bias unit | 18 | 2 |
| sinks | 5 | from the area, at most 8 |
| mirror | 4.5 | from the area, at most 8 |
| NMOS cascodes | 12 | 1 |
| PMOS cascodes | 10 | 2 |
| floating sources | 10 | 1 |
| MOP | 9 | at least 0.5, from one replica finger |
| MON | 10 | at least 0.5, from one replica finger |

The NMOS bias unit sits at 18 1/V, deeper in weak inversion than the PMOS one, because the beta multiplier there narrows the spread of the unity-gain frequency over the corners.

## Errors and the report

A specification that cannot be read, a row with a min above its max or without a unit, and a corner whose process or temperature the tables do not cover stop the run with one line on stderr that names the file, row or corner. Nothing is written in that case, and an existing sizing is left as it was. Every other outcome writes the sizing. A row that cannot be met is marked unmet with its best figure.

The report gives every row at its worst corner, the targets, the currents and headroom at each corner, the document's pole relations beside the model, each line's cost at each corner with the bypass devices, and the printed line of every pass. Its section "rows the sizing cannot meet" names each unmet binding row with its best figure and where the passes' levers stand: the supply against its target, the aim ratio against its floor, the mirror cost against its cap, the pair length against its shortest, any choice at its bound, and the shares of the offset variance with their areas.

## The sizing file

| Key | Contents |
|---|---|
| `devices` | kind, W, L, fingers, drain and source areas and perimeters (0.29 um of diffusion to a finger side, as the junction model counts them) and terminals of every device, bypass devices included |
| `pair` | the row count, finger width and dummies of the pair's cell |
| `passives` | the MIM array (side, count per capacitor) and RB (width, length), with their typical values |
| `choices`, `design` | the choices of the kept pass, bypass fingers included, and the design-corner figures they gave |
| `passes` | the printed line of every pass, the reason the passes stopped and the pass the sizing keeps |
| `targets_met` | every target with its worst figure and corner |
| `rows` | every row with its value at each corner, worst, corner, least, greatest, margin and status |
| `corners` | per corner: node voltages, branch currents, every device's ID, `isub`, gm, gds, VGS, VDS, VSB, VDSAT and headroom, the loop figures and poles, each line's cost, noise and offset with their terms, the common-mode ceiling and the notes |

Every number is rounded to four significant figures, so that a rebuild on another machine gives the same file.

## The present sizing

The committed sizing (`make size` on the locked specification, 24 passes, keeping pass 21) predicts every binding row met at every corner. The schematic's figures beside these predictions are in the results, Rows of the specification on the schematic.

| Row | Limit | Predicted worst | Corner | Margin |
|---|---|---|---|---|
| dc_gain | min 75 dB | 102.7 dB | ff_hot | 27.7 dB |
| unity_gain_frequency | min 10 MHz | 10.99 MHz | ss_cold | 0.99 MHz |
| phase_margin | min 55 deg | 58.21 deg | ff_hot | 3.21 deg |
| input_noise | max 25 nV/rtHz | 22.45 nV/rtHz | ss_hot | 2.55 nV/rtHz |
| supply_current | max 600 uA | 537.4 uA | ff_hot | 62.6 uA |
| offset_sigma | max 1.5 mV | 1.184 mV | ss_cold | 0.316 mV |
| slew_rate (stretch) | min 10 V/us | 5.825 V/us | ss_cold | -4.18 V/us |

Two targets are short. The phase margin reaches 58.21 deg at `ff_hot` against 60 to 65, and the unity-gain frequency 10.99 MHz at `ss_cold` against 13 MHz. The passes' levers are spent: the mirror cost is at its cap of 16, the pair at its shortest length, the aim ratio at its floor of 1.1, and the supply at `ff_hot` is 537.4 uA against the target of 540 uA, which leaves the output current and the legs no room. The gain margin is 13.90 dB at `ff_hot`, the least headroom 76.1 mV (M10 at `ff_hot`) and the cascode gm 3.06 times gm1 at `ff_hot`. The sinks carry the largest noise term, 280.9 of 504 nV^2/Hz at `ss_hot`. The slew stretch row is short because the pair runs at a gm/ID of 14.8 to 24.8, and SR / wun = 2 / (gm/ID).

| Quantity | tt | ff_hot |
|---|---|---|
| reference current, resistor leg | 5.267 uA | 8.246 uA |
| MB1 | 5.658 uA | 8.827 uA |
| tail | 36.96 uA | 59.27 uA |
| each leg | 63.31 uA | 99.35 uA |
| output quiescent | 134.1 uA | 217.5 uA |
| start-up pull-up MS1 | 1.587 uA | 1.452 uA |
| supply | 337.9 uA | 537.4 uA |

| Device | W/L (um) | Fingers |
|---|---|---|
| M1, M2 | 1120/1 | 224 in 8 rows |
| M3, M4 | 180/8 | 45 |
| MNB1 | 12/8 | 3 |
| M7, M8 | 65/3.61 | 13 |
| M5, M6 | 44/1 | 11 |
| M9, M10 | 190/2 | 38 |
| MT | 180/2 | 36 |
| MB3, MB4, MPB1, MPB2, MPB5 | 25/2 | 5 |
| MB1, MNB3, MNB4 | 68/2 | 17 |
| MB2 | 272/2 | 68 |
| MOP, MOPR | 120/1.06, 5/1.06 | 24, 1 |
| MON, MONR | 96/1.42, 4/1.42 | 24, 1 |
| MFP, MFP1, MFPR | 30/1, 30/1, 5/1 | 6, 6, 1 |
| MFN, MFN1, MFNR | 24/1, 48/1, 4/1 | 6, 12, 1 |
| MNB2 | 4/14.56 | 1 |
| MPB3 | 5/8.96 | 1 |
| MS1, MS2, MS3 | 0.42/20, 4/4, 120/1 | 1, 1, 30 |
| MCVBP2 | 320/4 | 64, 3.54 pF at `tt` |
| MCVBN1 | 16/4 | 4, 0.182 pF at `tt` |

Cc is 3.84 pF at the typical corner, Cc1 and Cc2 each an array of two 21.76 um MIM squares. RB is 7.28 um long, 10.8 kOhm at the typical corner. With the two bypass capacitors the costliest line is `vbp2`, 0.46 deg at `sf_hot`. A free `vbn2` raises the margin by 1.8 to 2.5 deg at every corner, so its cost is negative and it needs no capacitor.

## Second simulation

`tests/test_crosscheck.py` simulates every device that carries current alone in ngspice, at its own size, fingers and junction areas and at the sizing's bias, in one deck a corner at `tt` and `ff_hot`, and holds ID, gm and VGS to the sizing within 3 %. The start-up devices are held by their own rules: MS1 by its current within 3 %, MS2 by a leak under 5 % of MS1's current, and MS3 by the start-up node keeping MS2's gate below its threshold. M10 alone at `ss_cold` gives the drain's terminal conductance from its current 1 mV either side of the bias, held within 5 %. With the committed sizing it reads 3.887 uS against the sizing's 3.878 uS, a channel `gds` of 3.343 uS and an `isub` slope of 0.544 uS. A conductance planted 10 % off either way, an MS1 current planted 10 % off, a record copied from the other corner and VGS and VDS swapped each fail. `pytest -s tests/test_crosscheck.py` prints each ratio.
