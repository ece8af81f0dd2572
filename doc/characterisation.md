# Device characterisation

`icepole characterise` turns the two thick-oxide devices of the amplifier, `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, into tables for sizing in the gm/ID style. Each device is simulated in ngspice with `sky130.lib.spice` from `libs.tech/combined` under `$PDK_ROOT/$PDK`, in the sections tt, ss, ff, sf and fs and at -40, 27 and 125 C. One ngspice process handles one kind, corner and temperature and runs every analysis of that point in turn, because loading the library costs about 5 s. Two more processes draw the mismatch pairs, and four more build the passive tables (see Passives). The 36 processes run one thread each, spread over the cores, and each prints a line when it ends.

`make tables` builds the set into `build/tables/` with its plots. `make test` depends on it, and CI builds it from source in its own timed step.

## Unit fingers

The kit bins the models of both devices by finger width (W/nf), so a device drawn in fingers of another width reads another model than the tables. Every sweep device is therefore drawn in two fingers of one unit width a kind, and the sizer draws every device of the block except the start-up pull-up MS1 in whole fingers of the same unit. Each unit lies inside one bin and at least 1 um from its edges.

| Kind | Bin edges of the kit (um) | Bin of the unit (um) | Unit finger (um) | Sweep device |
|---|---|---|---|---|
| `nfet_g5v0d10v5` | 0.42, 0.75, 1, 3, 5, 7, 15, 20, 1010 | 3 to 5 | 4 | W = 8 um in 2 fingers |
| `pfet_g5v0d10v5` | 0.42, 0.75, 1, 3, 7, 15, 20, 1010 | 3 to 7 | 5 | W = 10 um in 2 fingers |

The sweep devices have no drain or source area, so the tables scale with W at the unit finger. Each file records its device's width and finger count, and `Tables.finger(kind)` returns the unit, which must be the same in every file of the kind.

## Grid

| Axis | Values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10, 12, 15 and 20 um |
| VGS | 0 to 3.3 V in 10 mV steps (331 points) |
| VDS | 0.1, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.2, 1.65, 2.5 and 3.3 V |
| VSB | 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.5 V |

For the pfet every voltage is a magnitude (VSG, VSD and VBS), and every stored quantity is positive in the same sense as for the nfet.

The lengths reach 20 um, within the longest length of the kit's bins, because a diode narrower than one finger is drawn as one finger at a longer length (MNB2 is 4/14.56 um in the committed sizing). The VDS points are dense between 0.3 and 0.65 V, where the sinks and the mirror sources sit near the saturation edge and gds falls steeply with VDS (design review, cause C1). At VDS 0.45 V, L = 4 um and tt, gm/gds interpolated from the tables differs from ngspice at the same point as follows.

| Device | gm/ID (1/V) | VDS points 0.3 and 0.5 V | VDS points 0.4 and 0.5 V |
|---|---|---|---|
| nfet | 4 | +30.7 % | +10.6 % |
| pfet | 4 | +41.9 % | +16.1 % |
| nfet | 8 | +11.8 % | +2.2 % |

The VSB steps are 0.2 V because M5, M6, MFN and MFN1 sit at a VSB of 0.41 and 1.02 V, where steps of 0.3 V read their currents 3.4 to 4.4 % low.

## Stored quantities

Each file `build/tables/KIND/CORNER_TEMPC.npz` (for example `tt_-40C.npz`) holds these cubes over (L, VDS, VSB, VGS), stored as float32.

| Name | Quantity | Unit |
|---|---|---|
| `id_w` | the drain's terminal current over W, the channel current and the substrate current of impact ionization (`id` + `isub`) | A/um |
| `gm_id` | gm over the terminal current | 1/V |
| `gm_gds` | gm over the drain's terminal conductance, `gds` plus the slope of `isub` in VDS | |
| `ft` | gm / (2 pi Cgg) | Hz |
| `cgg_w`, `cgd_w`, `cgs_w` | gate row of the charge block over W | F/um |
| `cdg_w`, `cdd_w`, `cds_w` | drain row of the charge block over W | F/um |
| `csg_w`, `csd_w`, `css_w` | source row of the charge block over W | F/um |
| `vth` | threshold reported by the model | V |
| `vdsat` | saturation voltage reported by the model | V |
| `gmb_id` | body transconductance over the terminal current | 1/V |
| `isub_id` | `isub` over the terminal current | |
| `gsub_gds` | the slope of `isub` in VDS over the terminal conductance | |

`isub` leaves the drain through the body, so the drain carries the channel's current and `isub` together. The model gives no derivative of `isub`, so each deck repeats its DC sweeps at VDS + 1 mV, saving `isub` alone, and the slope is the forward difference. The conversion fails if `isub` or its slope is negative anywhere.

The charge block holds the diagonal entries as dQ/dV and the others as -dQ/dV, each intrinsic part from the BSIM4 operating point with its overlap added: Cgg = cgg + cgso + cgdo + cgbo, Cgd = -cgd + cgdo, Cgs = -cgs + cgso, Cdg = -cdg + cgdo, Cdd = cdd + cgdo, Cds = -cds, Csg = -csg + cgso, Csd = -csd and Css = css + cgso. The block is not reciprocal, since ngspice's charge partition makes Cgd and Cdg differ in saturation. The sweep device's own junctions (`capbd`, `capbs`) are left out, so a drawn device's junctions come only from its areas and perimeters through the junction table, and none is counted twice (design review, cause C4).

The same file holds the junction table, the noise table, the start-up table and the scalars `kind`, `corner`, `temp`, `width` and `fingers`. `manifest.json` is written last. It names the model library, the ngspice version, the grid, the number of workers and the time of each process, and the loader refuses a set without it.

## Start-up device

The start-up pull-up of the bias generator is the kit's narrowest device (W = 0.42 um) at 20 um, the longest length the PDK's models bin at that width (they find no model at 50 or 100 um). Its finger lies far below the unit, so one such device of each kind sits in every sweep deck, and its drain current over VDS, VSB and VGS is stored as `startup_id` (A), with its size in `startup_w` and `startup_l`.

## Junction capacitance

Three devices at L = 1 um are held off while their drain is swept from 0 to 3.3 V of reverse bias in 0.1 V steps. They differ only in drain area (10 and 30 um2) and perimeter (30 and 60 um), so the differences of their `capbd` give the capacitance per area (`cj_area`, F/um2) and per perimeter (`cj_perimeter`, F/um), both against `junction_vr`. The kit's models count the perimeter without the gate edge.

## Noise

Noise is taken at VDS = 1.65 V and VSB = 0, in saturation only, at five currents a length. The currents are set by gm/ID targets of 0.40, 0.32, 0.24, 0.16 and 0.10 divided by the thermal voltage (15.5, 12.4, 9.3, 6.2 and 3.9 1/V at 27 C), so that every temperature reaches them. The deck finds each bias with `meas` on the strong-inversion side of a VGS sweep, runs an operating point and a `.noise` analysis from 10 Hz to 10 MHz with 10 points a decade, and reads the device's own contributions. The drain current is sensed by a current-controlled voltage source, so the input-referred density is the output density over gm. The conversion fails if a bias misses its gm/ID target by more than 2 % or if VDSAT comes within 0.1 V of VDS.

| Name | Quantity | Unit |
|---|---|---|
| `gamma` | white drain-current noise over 4 k T gm, the white part taken at 100 kHz as the total less the flicker contribution | |
| `flicker_k` | input-referred flicker density at 1 kHz times W L times f | V2 um2 |
| `flicker_af` | exponent of the flicker contribution, a least-squares slope from 100 Hz to 10 kHz | |
| `noise_gm_id`, `noise_id_w`, `noise_vgs`, `noise_vdsat` | the operating point of each noise point | |

The input-referred density of a device of area W L at frequency f is then 4 k T gamma / gm + flicker_k / (W L 1 kHz) (1 kHz / f)^flicker_af.

## Mismatch

`build/tables/KIND/mismatch.npz` holds the threshold difference of 100 pairs at each length of the grid, all drawn in one deck from the `tt_mm` section at 27 C with VGS = VDS = 1.65 V and the seed fixed at 1. For each length it keeps the standard deviation (`sigma_dvth`) and its product with sqrt(W L) (`avt`, V um), and for the kind the root mean square of `avt` over the lengths (`pooled_avt`), the pair count and the seed. The kit draws each device's threshold shift with a sigma of sw_mm_vth0 over sqrt(W L), so the coefficient does not depend on length, and `mismatch(kind, l)` returns the pooled figure at every length of the grid.

| Kind | Pooled, seed 1 (the tables) | Pooled, seed 2 | sqrt(2) sw_mm_vth0 of the kit | Pooled over seeds 1 to 10 |
|---|---|---|---|---|
| `nfet_g5v0d10v5` | 11.37 mV um | 11.50 mV um | 11.60 mV um | 11.51 mV um |
| `pfet_g5v0d10v5` | 17.17 mV um | 17.16 mV um | 16.97 mV um | 17.06 mV um |

A length's 100 pairs spread by about 7 %, and the 1400 pairs of the pooled figure by about 2 %. In the tables of CI's run at commit 249b617 the single lengths range from 9.16 to 13.52 mV um for the nfet and from 13.95 to 19.49 mV um for the pfet. The last column comes from `icepole check causes` in the same run, which draws the same decks at ten seeds.

## Loader and lookups

`icepole.tables.Tables` reads a set lazily and checks each file as a whole when it is first used. A missing manifest or file, a file cut short or garbled, a missing array, an array of the wrong shape, a NaN or infinity anywhere, and a file whose kind, corner or temperature differ from its name are errors. So is every lookup outside the grid, an unknown kind or corner, a temperature other than the three of the grid, and a kind whose files disagree on the unit finger. Nothing is extrapolated and there is no fall-back.

| Call | Returns |
|---|---|
| `point(kind, corner, temp, l, vgs, vds, vsb)` | every quantity, linear in VGS, VDS, VSB and 1/L, except ID/W, which goes in its logarithm along VGS and VSB |
| `vgs_for(kind, corner, temp, l, id_w, vds, vsb)` | the VGS that carries an ID/W |
| `startup(kind, corner, temp, vgs, vds, vsb)` | current and size of the start-up device, in its logarithm along every axis |
| `vgs_at`, `id_w_at`, `at_gm_id(kind, corner, temp, l, gm_id, vds, vsb)` | VGS, ID/W or every quantity at a gm/ID |
| `noise(kind, corner, temp, l, gm_id)` | gamma, flicker coefficient and exponent, linear in gm/ID and 1/L |
| `junction(kind, corner, temp, vr)` | capacitance per area and per perimeter |
| `mismatch(kind, l)` | the pooled avt, the same at every length of the grid |
| `finger(kind)` | the unit finger width |
| `extreme(quantity, kind, l, vgs, vds, vsb, pick)` | the corner and temperature where a quantity is greatest or least, the first of equal ones |

Interpolation in 1/L makes ID/W exact for a 1/L law between grid lengths. Near threshold ID/W is close to exponential in VGS and VSB, so it is interpolated in its logarithm along those two axes. A gm/ID lookup ignores points below 1e-12 A/um, where the model floors its current and gm/ID exceeds 1/UT, and solves past the greatest gm/ID of the column. The long nfet dips past that peak and rises again, so the lookup takes the crossing of highest VGS, which carries the most current.

For designers, `icepole lookup KIND --corner C --temp T --l L --vgs V --vds V --vsb V` prints ID/W, gm/ID, gm/gds and fT at one point, and `icepole characterise --plots` draws gm/ID against ID/W, gm/gds and fT for every length at tt, 27 C, VDS = 1.65 V and VSB = 0 into `build/tables/KIND_tt_27C.png`.

## Checks

`tests/test_characterise.py` holds the tables against a second simulation or a hand calculation at one point a kind. The second simulation is an independent deck, `tests/cases/tables/second.sp`, with a device of four unit fingers, twice the sweep device, read from terminal currents and small-signal runs at 1 MHz rather than from the model's operating-point values.

| Figure | Held against | Limit |
|---|---|---|
| ID/W, gm/ID at L = 1 um, VGS 1.3 V, VDS 1.65 V, VSB 0.6 V | operating point and ac gate drive of the wider device | 2 % |
| gm/gds, fT, Cgg, Cgd, Cdd, Css, gmb/ID, vth, VDSAT at the same point | ac drive of each terminal, operating point | 3 % |
| ID/W, gm/ID at VSB 1.3 V, between two grid values | operating point of the wider device | 2 % |
| terminal current, isub/ID, terminal gds and gsub/gds of the pfet at ss, -40 C, L = 2 um, VSG 1.6 V, VSD 1.0 V | drain current of the wider device 1 mV either side of the bias (`tests/cases/tables/terminal.sp`) | 0.2 %, 2 %, 2 % and 5 %, with gsub/gds above 0.05 |
| gamma, flicker coefficient and exponent at L = 2 um, gm/ID 10 | input-referred noise of the wider device at 10 Hz, 1 kHz and 100 kHz | 5 % in density squared |
| junction capacitance per area and per perimeter at 1 V | ac drive of off devices of other area and perimeter | 2 % |
| drain capacitance of an off device of four fingers with 12 um2 and 80 um of drain | Cdd of the tables times W, plus the junction table's area term and its perimeter term for the perimeter less W | 5 % |
| start-up device current at VGS 3.3 V, VDS 2.9 V, between two grid values | operating point of the same device | 2 % |
| weak-inversion gm/ID at 1e-9 A/um | slope of ln(ID/W) over VGS of the same table, 1/(n UT) | 3 %, and n between 1 and 3 |
| vth of ss, ff, sf and fs against tt | the kit's corner shift of vth0 times the geometry factors of its subcircuit | 3 mV |
| pooled avt | a second draw of 100 pairs a length at seed 2, and sqrt(2) sw_mm_vth0 of the kit | 8 % each, and every length of the second draw within 25 % of the pooled figure |
| unit fingers and longest length | the bin edges and lmax of the kit's model cards | the edges as listed above, the unit equal to the tables' finger, 20 um within lmax |

`tests/test_convert.py` holds the conversion against hand values on synthetic raw files, and `tests/test_tables.py` holds the loader against synthetic tables and every error case above.

## Kit facts the tables show

- In the kit's sf section the 5 V nfet is fast and the pfet slow (vth0 shifted by -45 mV and +80 mV in magnitude), and in fs the reverse, against the section names in the library's header. The tables keep the section names. The slowest pfet corner is therefore sf at -40 C.
- At L = 2 um, VDS 1.65 V and 27 C, between 0.1 and 10 nA/um, the nfet's gm/ID stays between 17.3 and 18.1 1/V, a slope factor of about 2.2, and the pfet's rises from 19.6 to 23.8 1/V (the tables of CI's run at commit 249b617).
- The flicker exponent is 0.89 for the nfet and 0.88 for the pfet at every corner and length. gamma spans 0.72 to 1.54 for the nfet, rising with L, and 0.37 to 0.63 for the pfet.
- A pfet pair of 40 um2 has a threshold-mismatch sigma of about 2.7 mV at the pooled 17.17 mV um.
- The pfet's `isub` steps between two of the kit's length bins near L = 2 um. At ss, -40 C and a VSD of 2.35 V it is zero at 1.99 um, 4.8 % of the drain current at 2.0 um, 11 % at 2.05 um, 0.14 % at 2.5 um and 2e-5 at 3 um. A line in 1/L between grid lengths cannot follow the step, so a pfet whose `isub` matters is drawn at a grid length.

## Passives

The same step tabulates the two passives of the block, the beta-multiplier resistor RB (`res_xhigh_po`) and the compensation capacitors (`cap_mim_m3_1`), into `build/tables/passives.npz`. The kit moves the resistor and the capacitor together, and its sections hh and ll hold typical devices with high or low passives. The tables name these passive corners as the specification pairs them with the devices.

| Corner | Section | Device corner of the specification |
|---|---|---|
| `typ` | tt | tt |
| `high` | hh (res and cap high) | ss |
| `low` | ll (res and cap low) | ff |

The device corner reaches the resistor only through `sw_polycd` (5.5e-9 in ss and -5.5e-9 in ff), which the model adds twice to a width in um. That moves the effective width by 1.1e-8 um, 4e-8 of the narrowest one, and in a separate ngspice run on 2026-12-25 a 0.35 x 6 um resistor simulated to the same seven digits in the tt, ss and ff sections. The device corners are therefore not swept, and the capacitor model does not depend on them at all.

One ngspice process a passive corner runs the three temperatures in turn, because `option temp` inside the control block takes effect for every following analysis. A 1 kohm resistor with tc1 = 0.01 /K in the same deck reads back the temperature of each analysis, and the conversion fails if it is off by more than 0.01 C. A fourth job has Magic generate one MIM cell for the plate geometry. `passives.npz` is written once all four have finished and before the manifest, whose `passives` record names the corners, temperatures, widths, technology file, Magic version and the four jobs.

### Resistor

Each fixed-width cell of the kit (w = 0.35, 0.69, 1.41, 2.85 and 5.73 um) is simulated at L = 2, 8 and 20 um by an operating point with 10 mV across it and r1 and sub at 0 V. A straight line through R(L) gives

R(L) = 2 rend + rsq L / w

with `rsq` the resistance of a drawn square (ohm) and `rend` that of each end (ohm), both over corner, temperature and width. The model's length offset of 0.0592 um is folded into `rend`, which is negative for the two narrowest widths. The conversion fails on a missing or non-finite current and when the line misses a point by more than 0.1 %.

With sub and r1 at 0 V the model's substrate term is exactly one. Its voltage coefficient scales the body by 1 + bp2 (sqrt(1 + (bq2 V Efac)^2) - 1), which at 10 mV is below 2e-6 for every width and length of the grid (in a separate ngspice run on 2026-12-25, a 1.41 x 2 um resistor read 3002.815 ohm at 10 mV and 3002.820 ohm at 1 mV). At 1 V the same resistor read 1.6 % low.

ngspice makes the body resistor a behavioural element because its value depends on v(t1,t2), and then drops the tc1 of its model (-2.47e-3 /K at 2000 ohm/sq). A resistor of constant value with the same model takes the tc1, as a separate run on 2026-12-25 showed. Only the heads keep their coefficients (tc1 = -4.3e-4 /K, tc2 = -1.3e-5 /K2). The tables record what ngspice does, since sign-off simulates with it, so `rsq` does not depend on temperature at all. A 1.41 x 6 um resistor at `typ` moves by -0.04 % from 27 to -40 C and by -0.26 % from 27 to 125 C, about -2.7e-5 /K, where the model's tc1 and tc2 would give about -22 % at 125 C.

### MIM capacitor

An ac analysis at 1 MHz on four sizes (2 x 2, 30 x 30, 2 x 30 and 10 x 20 um) is fitted by

C = ca w l + cp 2 (w + l) + c0

in the drawn w and l (um), which is the kit's ca (w + dw)(l + dw) with cp = ca dw / 2 and c0 = ca dw^2. The model has no temperature coefficient. The conversion fails when the fit misses a size by more than 0.1 %, and a lookup takes w and l from 2 to 30 um only.

| Run `icepole characterise --out build/tables --jobs 4`, 2026-12-25 | typ, 27 C | high, -40 C | low, 125 C |
|---|---|---|---|
| rsq at w = 1.41 um (ohm/sq) | 2082.72 | 2395.13 | 1770.31 |
| rend at w = 1.41 um (ohm) | 24.30 | 24.25 | 12.11 |
| R of 1.41 x 6 um (ohm) | 8911.2 | 10240.5 | 7557.5 |
| ca (fF/um2) | 2.000 | 2.230 | 1.780 |
| cp (aF/um) | 150.0 | 273.2 | 48.9 |
| c0 (aF) | 45.0 | 133.9 | 5.4 |
| C of 22.21 x 22.21 um (fF) | 999.9 | 1124.4 | 882.4 |

### MIM parasitics

The kit's MIM model has two terminals, so the parasitics of the plates come from the layer capacitances of the Magic technology file, extract section, style ngspice, nominal variant. The step fails if any of them is missing or given twice with different values.

| Name | Rule in the technology file | Value |
|---|---|---|
| `substrate_area` | defaultareacap allm3 | 12.37 aF/um2 |
| `substrate_perimeter` | defaultperimeter allm3 | 40.99 aF/um |
| `overlap` | defaultoverlap allm4 over allm3 | 84.03 aF/um2 |
| `fringe_top` | defaultsideoverlap allm4 to allm3 | 70.52 aF/um |
| `fringe_bottom` | defaultsideoverlap allm3 to allm4 | 42.64 aF/um |

The plate geometry is read from a 10 x 20 um cell that Magic generates with the kit's own generator and saves as a .mag file. W runs along x. The metal3 bottom plate reaches 0.2 um past the capm area on three sides and 1.66 um on the east side, which carries the via3 strip to the metal4 contact stub. The metal4 top plate lies 0.195 um inside the capm area on every side. The tables keep these as `bottom_margin` and `top_inset` (west, east, south, north). For a MIM of drawn w and l they give

C(bottom to substrate) = substrate_area (w + 1.86)(l + 0.4) + substrate_perimeter 2 (w + l + 2.26)

C(top to bottom) = overlap (w - 0.39)(l - 0.39) + fringe_top 2 (w + l - 0.78)

where the second is the coupling between the top plate's metal4 and the bottom plate outside the kit model. `fringe_bottom` does not enter, because the top plate lies within the bottom plate. For the 21.76 x 21.76 um MIMs of `ccomp` the plates are 23.62 x 22.16 um and 21.37 x 21.37 um, and the figures are 10.23 fF and 44.40 fF.

### Loader

`icepole.passives.Passives(root)` reads `passives.npz` and refuses a set without a manifest or without its `passives` record, a missing, cut or garbled file, a missing array, an array of the wrong shape, a NaN or infinity, and an `rsq` or `ca` that is not positive. Every lookup refuses an unknown corner (a device corner such as tt included), a temperature outside -40 to 125 C and a width the kit does not offer. Temperatures between grid points are linear, widths are never interpolated.

| Call | Returns |
|---|---|
| `resistance(corner, temp, width, length)` | R in ohm, any positive length |
| `sheet(corner, temp, width)` | `rsq` and `rend` |
| `capacitance(corner, temp, w, l)` | C in F, w and l from 2 to 30 um |
| `mim(corner, temp)` | `mim_ca`, `mim_cp` and `mim_c0` |
| `mim_parasitics(w, l)` | `bottom_substrate` and `top_bottom` in F |

### Checks of the passives

`tests/test_passives.py` holds the tables against an independent deck and the kit's hand values, the geometry against cells Magic generates at other sizes, and the conversion, loader and parsers against synthetic inputs in `tests/cases/passives` with a case just inside and just past every limit. The agreement column was read in a run of these tests against the tables of the run above.

| Figure | Held against | Limit | Agreement seen |
|---|---|---|---|
| R of 1.41 x 6 um and 0.69 x 13 um at `high`, 125 C | voltage across each resistor driven by 1 uA in a deck of its own | 1 % | below 1e-6 |
| C of 17.5 x 6 um at `high`, 125 C | ac current at 100 kHz in the same deck | 1 % | below 1e-7 |
| `rsq` at `typ`, 27 C, w = 1.41 um | 2000 w / (w - 0.056) | 1 % | below 1e-6 |
| `ca` at `typ`, 27 C | 2 fF/um2 | 1 % | exact |
| R and C of `high` and `low` over `typ` | the kit's shifts of sheet, head, ca and dw | 0.3 % for R, 0.1 % for C | |
| plates of Magic cells of 22.21 x 22.21 and 6.5 x 27.3 um | stored margins and insets | 0.0025 um | exact |
| layer capacitances | the kit's technology file | | exact |

`python -m icepole.passives check-extraction` holds the model against the sign-off extraction of `ccomp`, whose netlist it reads with the sign-off report (options `--report`, `--netlist`, `--tables` and `--params`, by default the files of `make signoff`, `make tables` and the layout parameters). It adds up the Cw between `out` and each bottom plate and between each bottom plate and the substrate, prints them beside the model for the size in `layout/params/ccomp.tcl`, and exits with 1 and one line when a figure is off by more than a factor 1.25 either way. It fails as well when a file or the report's `ccomp.wiring_fF` is missing, when the Cw of the netlist do not add up to that figure within 0.1 %, when a Cw line cannot be read or joins a node that is neither a port nor the substrate, and when the netlist's MIMs differ from the layout parameters. The same check is `icepole.passives.check_extraction(report, netlist, tables, params)`.

| Sign-off run of CI at commit 249b617 (`ccomp.wiring_fF` 216.39) | Model (fF) | Extracted (fF) | Model / extracted |
|---|---|---|---|
| `out` to `x2`, and likewise to `y2`, two units | 88.81 | 85.21 | 1.042 |
| `x2` to substrate, and likewise `y2`, two units | 20.46 | 19.41 | 1.054 |

The remaining Cw of that netlist, 5.11 fF from `out` to the substrate (the metal4 strap between the capacitors) and 2.05 fF between `x2` and `y2` (metal3 sidewall), belong to the cell's wiring and are not checked. The factor comes from a Magic extraction (`extract all`, `ext2spice cthresh 0`) of lone generated cells on 2026-12-25. Magic counts only the part of an edge's fringe that the metal below reaches (an arctangent of the overhang), adds the metal4 sidewall between the top plate and the contact stub, and counts the stub's own fringe to the substrate, all of which the model leaves out. For cells of 5 um and more on both sides the model stays within a factor 1.18, and in `ccomp` the strap and the neighbouring capacitor add a few per cent, so 1.25 leaves room for both while a lost term of the model would fail. Narrower cells fall outside it, and the check is meant for compensation capacitors only.

| Lone cell, w x l (um) | Coupling, model / Magic | Bottom to substrate, model / Magic |
|---|---|---|
| 2 x 2 | 1.33 | 0.82 |
| 5 x 5 | 1.18 | 0.86 |
| 10 x 20 | 1.06 | 0.88 |
| 20 x 10 | 1.10 | 0.93 |
| 22.21 x 22.21 | 1.05 | 0.92 |
| 30 x 30 | 1.04 | 0.94 |
| 2 x 30 | 1.07 | 0.79 |
| 30 x 2 | 1.46 | 0.97 |


## Build time

The tables step of `.ci/run` on a clean clone at commit 249b617 took 127 s on 8 workers, of which the 36 processes took 123.9 s.

| Processes | Time each |
|---|---|
| nfet sweeps, 15 | 29.6 to 42.2 s |
| pfet sweeps, 15 | 21.5 to 29.6 s |
| mismatch, one a kind | 16.3 s (nfet), 21.1 s (pfet) |
| passive corners, 3 | 3.8 to 4.4 s |
| Magic's MIM cell | 0.4 s |

The time of the tables step in CI is printed by `.ci/run` among its step times.
