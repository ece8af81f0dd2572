# Sizing

`icepole size SPEC` sizes `opamp` to a specification and predicts every row of it at each corner. It reads the specification (a file in the schema of the locked limits file), the design targets in `specs/opamp.targets.toml`, the device tables and the passive tables, and writes `design/opamp.sizing.json` and `build/size/report.md`. `make size` runs it on `signoff/opamp.limits.toml`. The sizing is committed, and CI rebuilds it from source and fails when the rebuild differs. The sizer is the only writer of the file.

## The block

The sizer sizes every device of the block below. Node names are those of the stability model and of the later netlist.

| Device | Kind | Drain, gate, source, body | Role |
|---|---|---|---|
| MB1 | nfet | vbn vbn vss vss | beta multiplier, diode, one unit |
| MB2 | nfet | vbp vbn rb vss | beta multiplier, K = 4 units, RB from `rb` to `vss` |
| MB3, MB4 | pfet | vbn/vbp vbp vdd vdd | 1:1 mirror of the beta multiplier, MB4 the diode |
| MS1 | pfet | st vss vdd vdd | start-up pull-up, W = 0.42 um, L = 20 um |
| MS2 | nfet | vbp st vbn vss | start-up injector, off in operation |
| MS3 | nfet | st vbn vss vss | holds `st` low once the loop conducts, sized by the sizer |
| MPB1, MNB1 | pfet, nfet | vbn1 | source from `vbp` into a diode replica of the sinks (same length) |
| MPB2, MNB2 | pfet, nfet | vbn2 | source into the NMOS cascode-gate diode |
| MNB3, MPB3 | nfet, pfet | vbp2 | sink from `vbn` under the PMOS cascode-gate diode |
| MNB4, MOPR, MFPR | nfet, pfet, pfet | vpf | translinear stack: replicas of MOP and MFP from `vdd`, sink from `vbn` |
| MPB5, MONR, MFNR | pfet, nfet, nfet | vnf | translinear stack: replicas of MON and MFN from `vss`, source from `vbp` |
| MT | pfet | t vbp vdd vdd | tail |
| M1, M2 | pfet | x1/x2 inn/inp t t | input pair in its own well |
| M3, M4 | nfet | x1/x2 vbn1 vss vss | sinks |
| M5, M6 | nfet | gn1/gn vbn2 x1/x2 vss | NMOS cascodes |
| M7, M8 | pfet | y1/y2 gp1 vdd vdd | mirror sources |
| M9, M10 | pfet | gp1/gp vbp2 y1/y2 vdd | PMOS cascodes |
| MFP1, MFN1 | pfet, nfet | between gp1 and gn1 | floating source of the mirror leg |
| MFP, MFN | pfet, nfet | between gp and gn | floating source of the output leg |
| MOP, MON | pfet, nfet | out gp/gn vdd/vss | class-AB output |
| Cc1, Cc2 | MIM | out to x2, out to y2 | compensation, bottom plates on the cascode nodes |
| RB | `res_xhigh_po`, 1.41 um wide | rb to vss | beta-multiplier resistor |

Every current in the block is a copy of the reference current of the beta multiplier. The bias branches each carry one reference current through a copy of the bias unit (MB3 for the PMOS sources, MB1 for the NMOS sinks). The tail is a wider copy of MB3. The sinks mirror the diode MNB1 at their own length and density, so they track the sinks' own inversion level rather than that of the beta multiplier. The replica MFN1 is sized for the whole leg current, because `gp1` sits below `gp` and MFP1 is nearly off, so MFN1 carries the mirror leg alone.

## Operating point at a corner

`icepole.circuit` solves the block in the unity-gain follower at `vcm`, at the process and temperature of the corner and with the resistor and capacitor of its passive corner. Each device current is read from the tables at its own VGS, VDS and VSB and scaled by its width, so mirror errors from unequal drain voltages and the body effect of every stacked device are counted.

1. The beta multiplier is solved for the current of the resistor leg (the reference current), with the PMOS mirror's drain voltages and MB2's body effect.
2. The bias lines follow, then the cascode gates and the two translinear stacks.
3. The tail, the fold nodes, the mirror leg and the two floating sources are swept together four times, because their drain voltages set one another.
4. The output stage is solved for `gp` and `gn` such that the floating source carries the leg current and MOP and MON carry the same current into `out` at `vcm`. The quiescent current therefore comes from the tables at the output devices' own VDS.
5. The start-up node is where MS1 and MS3 carry the same current. Where MS3 holds it below the tables' least VDS (0.1 V), the node is reported at that bound and the leak of MS2 is taken there, which is an upper bound.

The small-signal model of the loop takes gm, gds, gmb and the capacitances of each device from the same points. The drain and source of every device carry the junction of their diffusion, 0.29 um long per finger side as the PDK's layout convention draws it, at the node's reverse bias. Cc is two MIM arrays of equal size, and their bottom-plate parasitics land on `x2` and `y2`.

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
| `offset.vos_mv` with statistic sigma | offset sigma of pair, sinks and mirror |
| `slew.slew_vus` (and its rise and fall) | tail current over Cc1 + Cc2 |
| `bias.iref_ua` | reference current |

Any other figure (PSRR, CMRR, settling, start-up, area) is written as "no prediction" and counts as unmet where its row binds. The worst-corner reporter picks each row's worst corner, least and greatest values and margin.

Noise figures are taken at the nearest noise point of the tables where a device's gm/ID lies outside them. The input pair runs in weak inversion at every corner, beyond the highest noise point, so its gamma and flicker coefficient are those of that point, and the sizing records a note for every such case. MS1 is longer than the device tables, so its current comes from the start-up table of the characterisation, which holds the one device of 0.42/20 um (20 um is the longest length the PDK's models bin at that width).

## Passes

The sizer runs the steps below once a pass, each driven by the worst corner of its row, and predicts every row at every corner after each pass. It prints one line a pass with its choices and the target figures.

1. The tail current from the noise row: the thermal part at the worst corner is scaled to leave the flicker part and the noise target, with the step damped to its square root.
2. The gate areas of pair, sinks and mirror from the offset row. The areas are split so that their sum, weighted by a cost, is least for the offset target. The mirror's cost starts at 1 and rises when the phase margin is short, because the mirror's gate capacitance at `gp1` forms a doublet near the unity-gain frequency.
3. The leg current from the cascode gm (M6 and M10 together) over gm1. The ratio starts at the targets' value at the design corner, is raised whenever its least value over the corners falls below the floor, and is lowered toward the floor when the phase margin lies above its window. A rule that raised it for a short phase margin, choosing among three trial ratios by the stability model at the worst corner with Cc held, was tried and left out. The ratio rose every pass, and through the sinks' noise the tail and the supply rose with it, past the supply limit at `ff_hot`.
4. Cc from the unity-gain row, aimed at its aim ratio times the limit at the worst corner. When the phase margin is short, the mirror cost is raised first (up to 16), then the pair is shortened (down to 1 um), then the output current is raised while the supply target leaves at least 2 % of it as room, and last the aim ratio is lowered in steps of 0.05 down to 1.1. The gain margin raises the output current.
5. Every W and L from the tables at the design corner, at the gm/ID of its group in the targets, and the sinks and mirror from their areas. The pair is sized in whole units of its layout's pattern. Each row of its cell is ABBA or BAAB, so a device holds a multiple of 2 x rows fingers of the tables' 5 um, and of the even row counts the one that gives the most nearly square cell is taken (a finger is L + 0.29 um wide and a row 7.705 um high, with a dummy finger at each row end and a dummy row above and below). The netlist step copies the row count and never rounds.
6. RB from the beta-multiplier equation on the tables at the design corner, for the reference current.
7. The cascode gates, each a diode at its cascode's length (longer where the width would fall below 1 um), moved so that the least headroom above and below each cascode is equal over all corners. Where even that leaves less than the headroom target, the output device on that side is given a lower gm/ID, which raises `gn` or lowers `gp`. MS3 is widened until, at every corner, it can sink four times MS1's current with the start-up node at 0.1 V, so the node stays below 0.1 V and MS2, whose source sits on `vbn`, is held off.

The passes stop when every target is met, when the choices move by less than 0.5 % from one pass to the next, or at the count of the targets file, and a pass whose sizes leave the tables or break the operating point ends them too. A run that settles keeps its last pass, unless an earlier pass had fewer binding rows unmet. Any other run keeps the pass with the fewest binding rows unmet and then the least sum of the targets' shortfalls, each relative to its goal. The output current grows, for the phase or the gain margin, only into what the supply target leaves at its corner. Every current, area and Cc is held within fixed bounds, so that an unreachable row cannot drive the sizes off the tables.

## Targets

`specs/opamp.targets.toml` holds the design targets, which are not limits:

| Target | Value |
|---|---|
| phase margin at the worst corner | 60 to 65 degrees |
| gain margin at the worst corner | at least 10 dB |
| unity-gain frequency at the worst corner | 1.3 times its limit, within 5 % |
| offset sigma at the worst corner | at most 0.8 times its limit |
| input noise at the worst corner | at most 0.9 times its limit |
| supply current at `ff_hot` | at most 0.9 times its limit |
| headroom of every device that must stay saturated | at least 50 mV at every corner |
| input common-mode ceiling | above the top of the slew bench's step (1.5 V) at every corner |
| gm of M6 and M10 together over gm1 | at least 3 at every corner |

The file also gives the starting point of the first pass and the gm/ID and length of each group of devices.

## Errors

A specification that cannot be read, a row with a min above its max or without a unit, and a corner whose process or temperature the tables do not cover stop the run with one line on stderr that names the file, row or corner. Nothing is written in that case, and an existing sizing is left as it was. Every other outcome writes the sizing: a row that cannot be met is marked unmet with its best figure, and the summary names it.

## The sizing file

| Key | Contents |
|---|---|
| `devices` | kind, W, L, fingers, drain and source areas and perimeters (0.29 um of diffusion to a finger side, as the junction model counts them) and terminals of every device |
| `pair` | the row count, finger width and dummies of the pair's cell |
| `passives` | the MIM array (side, count per capacitor) and RB (width, length), with their typical values |
| `choices`, `design` | the choices of the last pass and the design-corner figures they gave |
| `passes` | the printed line of every pass, the reason the passes stopped and the pass the sizing keeps |
| `targets_met` | every target with its worst figure and corner |
| `rows` | every row with its value at each corner, worst, corner, least, greatest, margin and status |
| `corners` | per corner: node voltages, branch currents, every device's ID, gm, gds, VGS, VDS, VSB, VDSAT and headroom, the loop figures and poles, noise and offset with their terms, the common-mode ceiling and the notes |

Every number is rounded to four significant figures, so that a rebuild on another machine gives the same file.

## The present sizing

The committed sizing (`make size` on the locked specification, which settles after 13 passes in about 30 s on one core and keeps the last) predicts every binding row met at every corner. Its worst corners are given below as the sizer predicts them. None of them has been simulated yet.

| Row | Limit | Predicted worst | Corner | Margin |
|---|---|---|---|---|
| dc_gain | min 75 dB | 87.3 dB | ff_hot | 12.3 dB |
| unity_gain_frequency | min 10 MHz | 10.96 MHz | ss_cold | 0.96 MHz |
| phase_margin | min 55 deg | 56.6 deg | ff_hot | 1.6 deg |
| input_noise | max 25 nV/rtHz | 22.5 nV/rtHz | ss_hot | 2.5 nV/rtHz |
| supply_current | max 600 uA | 541 uA | ff_hot | 59 uA |
| offset_sigma | max 1.5 mV | 1.18 mV | ss_cold | 0.32 mV |
| slew_rate (stretch) | min 10 V/us | 5.5 V/us | ss_cold | -4.5 V/us |

Three targets are short. The phase margin reaches 56.6 degrees at `ff_hot`, the unity-gain frequency is aimed at 1.1 times its limit instead of 1.3, and the supply at `ff_hot` is 540.7 uA against 540 uA. The unity-gain frequency spans 11.0 MHz at `ss_cold` to 21.0 MHz at `ff_hot`, and at `ff_hot` the stability model puts the mirror's doublet near 24 MHz, real poles near 55, 83 and 141 MHz and a complex pair near 146 MHz, against a crossing at 21 MHz. The sinks carry the largest noise term (257 of 505 nV^2/Hz at `ss_hot`), because each carries the pair's and the leg's current at a gm/ID of 5.5 at `tt`. The slew stretch row is short because the pair runs at a gm/ID of 15 to 25, and SR / wun = 2 / (gm/ID). The trim stage, which is not built yet, will move Cc and the output stage by simulation.

| Quantity | tt | ff_hot |
|---|---|---|
| reference current | 5.33 uA | 8.83 uA |
| tail | 37.6 uA | 63.9 uA |
| each leg | 71.8 uA | 120 uA |
| output quiescent | 103 uA | 171 uA |
| start-up pull-up MS1 | 1.59 uA | 1.45 uA |
| supply | 325 uA | 541 uA |

The pair is 1280/1 um per device, 256 fingers of 5 um in 8 rows of its ABBA over BAAB cell, the sinks 135.8/8 um, the mirror 71.4/3.31 um, MS3 31.23/1 um. Cc is 3.88 pF at the typical corner, Cc1 and Cc2 each an array of two 21.86 um MIM squares. RB is 7.89 um long, 11.7 kOhm at the typical corner. The least headroom is 74 mV (M3 at `fs_cold`). The operating point of this sizing simulated on the schematic is compared with these predictions in `doc/results.md`.

## Second simulation

`tests/test_crosscheck.py` simulates the input device M2 and the output-leg cascode M10 alone in ngspice at the sizing's bias at `tt` and `ff_hot` and holds ID, gm and VGS to the sizing within 3 %. With the committed sizing every figure agrees within 3 %; `pytest -s tests/test_crosscheck.py` prints each ratio. A record copied from the other corner, or with VGS and VDS swapped, fails.
