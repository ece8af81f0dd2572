# Icepole

Icepole turns an op-amp specification into a sized, simulated and laid-out amplifier on the SKY130 PDK. Its first block, `opamp`, is a 3.3 V PMOS-input folded-cascode amplifier with a class-AB output stage and indirect compensation, drawn only with the thick-oxide devices `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, the resistor `res_xhigh_po` and the MIM capacitor `cap_mim_m3_1`. The tool characterises the devices into gm/ID tables, sizes the amplifier, writes its netlists, runs ngspice testbenches over corners and mismatch, lays the block out in Magic and delivers its views.

Today the device and passive tables are built from the PDK's models in unit fingers inside the kit's bins, the hand relations, the stability model of the whole block and the worst-corner reporter are in place, and the sizer sizes `opamp` to the specification in whole unit fingers, with bypass capacitors on the bias lines that need them and predictions of every row at the nine corners (committed as `design/opamp.sizing.json`). The netlist step writes the schematic of `opamp` and of its cells from that sizing, the central cells are drawn at the sized sizes and signed off on their own, and every bench holds its rows on the schematic at the nine corners, where every binding row is met. The hand check holds every prediction of the sizing against the benches at every corner and traces each disagreement to its cause. The layout of the whole block, the trim stage and the views follow, and `signoff/pending` lists each of them.

| Document | File |
|---|---|
| Device characterisation | `doc/characterisation.md` |
| Hand relations, stability model and worst-corner reporter | `doc/relations.md` |
| Sizing | `doc/sizing.md` |
| Results | `doc/results.md` |
| Hand check | `doc/check.md` |
| Design review | `doc/design_review.rst` |

## Commands

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the venvs, the device tables, the sizing, the netlists and the layouts from source and runs sign-off |
| `make test` | builds the venv and the device tables and runs the tests |

Other targets are `make tables` (device and passive tables with their plots into `build/tables/`), `make size` (the sizing of `opamp` to `signoff/opamp.limits.toml` into `design/opamp.sizing.json`, with its report in `build/size/report.md`; it reruns only when the specification, the targets, the tables or the sizer changed), `make layout` (GDS of every cell into `build/gds/`), `make check-guard` (the guard-ring check on those GDS files), `make check-report` (the tests of the worst-corner reporter, which its planted fault must fail), `make signoff`, `make check-mim` (the MIM parasitics of the tables against the extraction of `ccomp` in the last sign-off run), `make check-reference` (the bias bench at every corner and the operating-point bench at `tt`, then `icepole check bias`, the command of the `rbias_doubled_current` fault) and `make check` (the hand check and its causes, below). `.ci/run` is the CI job. It installs what it needs, builds the tables, runs the tests, rebuilds the sizing and the netlists and fails if they differ from the committed ones, builds every layout from source, runs the guard-ring check, `signoff run signoff/opamp.toml` and `make check-mim`, runs `icepole check` and `icepole check causes` and prints their tables, checks that a second `make` finds nothing to do, and prints `signoff/pending` and the time of each step.

The package has one command line, `icepole`, in `.venv/bin/`.

| Command | What it does |
|---|---|
| `icepole characterise [--jobs N] [--plots]` | runs the characterisation sweeps, one ngspice process for each device, corner and temperature and one for each passive corner |
| `icepole lookup KIND --corner C --temp T --l L --vgs V --vds V --vsb V` | prints ID/W, gm/ID, gm/gds and fT at one point of the tables |
| `icepole hand` | prints the worked example of the folded-cascode document through the hand relations, beside the document's figures |
| `icepole size SPEC [--targets T] [--out F] [--report R]` | sizes `opamp` to a specification, prints a line a pass and the worst-corner table, and writes the sizing and its report |
| `icepole netlist [--sizing F] [--hdl21-venv V]` | writes `cells/*.spice`, `layout/params/*.tcl` and the bias bench's copies of MB1 and MS2 (`benches/bias.copies.spice`) from the sizing, then the Hdl21 generator into `build/hdl21/` and runs it in its venv; when that route fails, the plain netlist stands and the reason is printed |
| `icepole check [--no-run]` | runs the oppoint, bias, loop, noise, supply, offset and slew benches through `signoff sim signoff/opamp.toml BENCH --schematic` and holds every prediction of the sizing against them at every corner, and the hand relations at `tt`, into `build/check/check.md`, with `oppoint.md` and `bias.md` beside it; exits 1 on an error, or when a disagreement and the rows `icepole:hand_check:*` of `signoff/pending` do not match |
| `icepole check causes [--jobs N]` | takes each prediction to its bench in steps of the model's inputs, from every device and bypass device simulated alone at its simulated bias and the characterisation's mismatch runs at ten seeds, into `build/check/causes.md` |
| `icepole check oppoint` | compares the operating point of the last `signoff sim signoff/opamp.toml oppoint --schematic` run with the sizing at every corner, into `build/check/oppoint.md` |
| `icepole check bias` | compares the reference current of the last `signoff sim signoff/opamp.toml bias --schematic` run with MB1's current in the sizing at every corner within 5 %, and at `tt` with MB1's probe in the oppoint run within 1 %, into `build/check/bias.md`; exits 1 when a comparison is beyond its bound |
| `icepole check-guard GDS...` | the guard-ring check |

## Sign-off

Sign-off is the `signoff` command, which the project needs but does not contain. `signoff run signoff/opamp.toml` judges DRC, LVS and extraction of every drawn cell and the rows of the specification, and its last line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The specification is the locked limits file `signoff/opamp.limits.toml`, copied from the lock and never edited. `signoff/opamp.toml` includes it and adds the project's own rows.

`signoff run` also plants each fault in a copy of the project and expects it to be caught. `tests/faults/write.py` writes the netlist faults from the generated schematics in `cells/`, so it is run again after a resize.

| Fault | Patch | Must fail |
|---|---|---|
| `pair_quarter_noise` | `tests/faults/pair_quarter.patch`, the input pair at a quarter of its area | `spec:input_noise/schematic` |
| `pair_quarter_offset` | the same patch | `spec:offset_sigma/schematic` |
| `startup_removed` | `tests/faults/startup_removed.patch`, MS2 left out of `bias` | `spec:startup/schematic` |
| `rbias_doubled_bandwidth` | `tests/faults/rbias_doubled.patch`, RB at twice its length | `spec:unity_gain_frequency/schematic` |
| `rbias_doubled_current` | the same patch | `make check-reference`, "comparisons beyond their bound" |
| `cc_halved` | `tests/faults/cc_halved.patch`, half of each capacitor's MIM units left out | `spec:phase_margin/schematic` |
| `guard_ring_missing` | `tests/faults/guard_ring_missing.patch` | `make check-guard` |
| `worst_corner_swap` | `tests/faults/worst_corner_swap.patch` | `make check-report` |

`pair_quarter_noise` is planted and missed, since the sinks' noise dominates, and `signoff/pending` lists it.

## Variants

Besides the locked specification, `tests/test_size.py` sizes three variants in `tests/cases/specs/`, each with one figure changed. It holds that each sizes, that `heavy_load` and `low_noise` differ from the committed sizing and from each other, that `low_noise` meets its noise row or marks it unmet, and that `low_offset` meets its offset row or names every unmet binding row in its report. The outcomes are in *Results*, Variants.

| Variant | Change |
|---|---|
| `heavy_load.toml` | a load of 10 pF at every corner |
| `low_noise.toml` | input noise at most 18 nV/rtHz |
| `low_offset.toml` | offset sigma at most 1.2 mV |

## Cells

| Cell | Devices | Size | Ports |
|---|---|---|---|
| `opamp` | the amplifier: tail, sinks, cascodes, mirror, floating sources and class-AB output, with the cells below | as sized | `inp inn out vdd vss` |
| `bias` | the beta multiplier (K = 4) with `rbias`, the start-up branch, the cascode-gate and translinear replica branches, and the bypass capacitors MCVBP2 on `vbp2` and MCVBN1 on `vbn1` | as sized | `vdd vss vbp vbn vbn1 vbn2 vbp2 vpf vnf` |
| `pair` | two `pfet_g5v0d10v5` | W = 1120 um, L = 1 um each, 224 fingers of 5 um in 8 rows, ABBA over BAAB, one dummy finger at each row end and a dummy row above and below, own n-well tied to `s`, n+ ring then p+ ring | `inp inn x1 x2 s vss` (`inp` drives `x2`) |
| `ccomp` | two arrays of `cap_mim_m3_1` | Cc1 and Cc2 each two 21.76 um squares, 3.84 pF in all at the typical corner, bottom plates on `x2` and `y2`, top plates joined at `out` on metal4 | `out x2 y2` |
| `rbias` | one `res_xhigh_po` | w = 1.41 um, l = 7.28 um, a tied-off dummy strip on each side, p+ ring | `a b vss` |

`icepole netlist` writes every schematic in `cells/` and every parameter file in `layout/params/` from `design/opamp.sizing.json`, and each says so in its first line. The sizes in the table are those of the committed sizing. Every MOS device but the start-up pull-up MS1 is drawn in whole unit fingers, 4 um for `nfet_g5v0d10v5` and 5 um for `pfet_g5v0d10v5`, and carries drain and source areas and perimeters from its W and fingers, 0.29 um of diffusion to a finger side as the sizer's junction model counts them. Each drawn cell takes its sizes from a Tcl dict in `layout/params/`, and `ICEPOLE_LAYOUT_PARAMS` can name another folder of such files. The layouts (`layout/*.tcl`) place the PDK's own Magic device generators and draw the rings, taps and wiring around them. `opamp` and `bias` have no layout yet.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates a cell by name and prints `name = number`. It runs only under `signoff sim signoff/opamp.toml BENCH --schematic` and `signoff run`, which supply the models, corner, temperature, `vdd`, `cload` and `vcm`. Every bench of `opamp` drives `inp` from an ideal voltage source, and the rows are claimed for such a source only; a resistance in series with `inp` lowers the phase margin. A bench that a row holds measures only node voltages and the currents of its own sources.

| Bench | Circuit | Figures | Rows |
|---|---|---|---|
| `loop` | follower at `vcm`, loop broken at `out` by Middlebrook's double injection, two AC runs from 1 Hz to 10 GHz | `gain_db`, `ugf_mhz` (first 0 dB crossing), `pm_deg` (the 0 dB crossing with the least margin), `gm_db` (the -180 degree crossing with the least margin, or the attenuation at 10 GHz where the phase never gets there); the run fails when the loop gain never crosses 0 dB | `dc_gain`, `unity_gain_frequency`, `phase_margin`, `gain_margin` |
| `noise` | follower, `.noise` referred to the input source | `vn_1k_nv`, `vn_10k_nv`, `vn_100k_nv` | `input_noise` |
| `supply` | follower at `vcm`, operating point | `idd_ua` | `supply_current` |
| `offset` | follower at `vcm`, one mismatch sample a run (40 at each corner), read at the end of a 10 us supply ramp in a 30 us run, since a sample can hold a false DC solution | `vos_mv`, output minus input | `offset_sigma` |
| `slew` | follower, input from 0.8 V to 1.5 V and back in 1 ns, 5 us run | `slew_rise_vus`, `slew_fall_vus`, 20 % to 80 % of each edge between the output's levels before the edges; `slew_vus`, the slower | `slew_rate`, `slew_rise`, `slew_fall` (no limit) |
| `settle` | follower, a 10 mV step in 1 ns, 4 us run | `settle_ns`, the last time outside 0.1 % of the step around the output before it moved by the step; the end of the run when the output is still outside in the last tenth of the run | `settle` |
| `psrr` | follower, 1 kHz ripple on `vdd`, then on `vss` | `psrr_pos_1k_db`, `psrr_neg_1k_db`, in dB below the ripple at `out` | `psrr_plus`, `psrr_minus` (no limit) |
| `cmrr` | open loop, `inn` held at `out` by a 1 G and 1 F servo, AC at 1 Hz on both inputs, then on the difference | `cmrr_db`, differential over common-mode gain | `cmrr` |
| `startup` | follower, `vdd` ramped from 0 to 3.3 V in 10 us, 50 us run, after an operating point at the full supply | `start_us`, from the end of the ramp until the voltage on the beta multiplier's resistor and the supply current stay within 10 % of the operating point, 0 when they already are, the end of the run (40) when still outside in its last tenth; `iref_ratio`, the resistor's voltage at the end over the operating point's | `startup`, `startup_current` |
| `bias` | the cell `bias` alone, with copies of MB1 and MS2 held at the cell's node voltages by sources of the bench | `iref_ua`, `leak_ua` (the current MS2's copy puts into `vbn`) | `reference_current`, `startup_leak` (no limit) |
| `oppoint` | follower at `vcm`, device probes | every device and node, into `oppoint.txt` | none |
| `loop_held` | the loop bench with every bias line held to its rail by 10 nF, a diagnosis | as `loop` | none |

## Tools and packages

| Tool or package | Used for | Comes from |
|---|---|---|
| SKY130 PDK (`sky130A`, `sky130_fd_pr`) | device models, Magic technology and generators, DRC and LVS set-up | `$PDK_ROOT` (default `/opt/pdk`) on the machine |
| Magic | layout, GDS, extraction | the machine's `magic` |
| netgen | LVS | the machine's `netgen` |
| KLayout | DRC deck and the guard-ring check | the machine's `klayout`, and the `klayout` Python module from PyPI |
| ngspice | characterisation and testbenches | the machine's `ngspice` |
| OpenVAF | compiling the Verilog-A view | the machine's `openvaf` |
| signoff | sign-off | the machine's `signoff` |
| Python 3.11, numpy, scipy, matplotlib, pytest | the `icepole` package, its plots and its tests | `python3.11` on the machine, packages from PyPI into `.venv` |
| Hdl21 and `sky130-hdl21`, 7.0.0 of both | the second route of the netlist step, in `.venv-hdl21` | PyPI |
| make, patch | the build and the fault patches | Debian packages |
