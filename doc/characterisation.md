# Device characterisation

`icepole characterise` turns the two thick-oxide devices of the amplifier, `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, into tables for sizing in the gm/ID style. Each device is simulated in ngspice with `sky130.lib.spice` from `libs.tech/combined` under `$PDK_ROOT/$PDK`, in the sections tt, ss, ff, sf and fs and at -40, 27 and 125 C. One ngspice process handles one kind, corner and temperature and runs every analysis of that point in turn, because loading the library costs about 5 s. Two more processes draw the mismatch pairs. The 32 processes run one thread each, spread over the cores, and each prints a line when it ends.

`make tables` builds the set into `build/tables/` with its plots. `make test` depends on it, and CI builds it from source in its own timed step.

## Grid

Every length is simulated at W = 10 um in two fingers of 5 um, with no drain or source area, so the tables scale with W at that finger width.

| Axis | Values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6 and 8 um |
| VGS | 0 to 3.3 V in 10 mV steps (331 points) |
| VDS | 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.65, 2.5 and 3.3 V |
| VSB | 0, 0.3, 0.6, 0.9, 1.2 and 1.5 V |

For the pfet every voltage is a magnitude (VSG, VSD and VBS), and every stored quantity is positive in the same sense as for the nfet.

## Stored quantities

Each file `build/tables/KIND/CORNER_TEMPC.npz` (for example `tt_-40C.npz`) holds these cubes over (L, VDS, VSB, VGS), stored as float32.

| Name | Quantity | Unit |
|---|---|---|
| `id_w` | channel current over W | A/um |
| `gm_id` | gm/ID | 1/V |
| `gm_gds` | intrinsic gain gm/gds | |
| `ft` | gm / (2 pi Cgg) | Hz |
| `cgg_w` | gate capacitance over W, intrinsic and overlaps | F/um |
| `cgd_w` | gate-drain capacitance over W, intrinsic and overlap | F/um |
| `cdd_w` | drain capacitance over W, intrinsic, overlap and the junction along the gate edge | F/um |
| `css_w` | source capacitance over W, made up as `cdd_w` | F/um |
| `vth` | threshold reported by the model | V |
| `vdsat` | saturation voltage reported by the model | V |
| `gmb_id` | body transconductance over ID | 1/V |

The capacitances are taken from the BSIM4 operating point as Cgg = cgg + cgso + cgdo + cgbo, Cgd = -cgd + cgdo, Cdd = cdd + cgdo + capbd and Css = css + cgso + capbs. Because the sweep devices have no drain or source area, `capbd` and `capbs` hold only the sidewall along the gate. The area and outer perimeter of a drain or source are added from the junction table.

The same file holds the junction table, the noise table and the scalars `kind`, `corner`, `temp`, `width` and `fingers`. `manifest.json` is written last. It names the model library, the ngspice version, the grid, the number of workers and the time of each process, and the loader refuses a set without it.

## Junction capacitance

Three devices at L = 1 um are held off while their drain is swept from 0 to 3.3 V of reverse bias in 0.1 V steps. They differ only in drain area (10 and 30 um2) and perimeter (30 and 60 um), so the differences of their `capbd` give the capacitance per area (`cj_area`, F/um2) and per perimeter (`cj_perimeter`, F/um), both against `junction_vr`. The kit's models count the perimeter without the gate edge, whose part is already in `cdd_w` and `css_w`. A drain of area AD and perimeter PD therefore adds cj_area AD + cj_perimeter (PD - W).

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

`build/tables/KIND/mismatch.npz` holds, for each length, the standard deviation of the threshold difference of 40 pairs (`sigma_dvth`) and its product with sqrt(W L) (`avt`, V um). All 400 devices of a kind are drawn in one deck from the `tt_mm` section at 27 C, with VGS = VDS = 1.65 V and the seed fixed at 1.

## Loader and lookups

`icepole.tables.Tables` reads a set lazily and checks each file as a whole when it is first used. A missing manifest or file, a file cut short or garbled, a missing array, an array of the wrong shape, a NaN or infinity anywhere, and a file whose kind, corner or temperature differ from its name are errors. So is every lookup outside the grid, an unknown kind or corner, and a temperature other than the three of the grid. Nothing is extrapolated and there is no fall-back.

| Call | Returns |
|---|---|
| `point(kind, corner, temp, l, vgs, vds, vsb)` | every quantity, linear in VGS, VDS, VSB and 1/L |
| `vgs_at`, `id_w_at`, `at_gm_id(kind, corner, temp, l, gm_id, vds, vsb)` | VGS, ID/W or every quantity at a gm/ID |
| `noise(kind, corner, temp, l, gm_id)` | gamma, flicker coefficient and exponent, linear in gm/ID and 1/L |
| `junction(kind, corner, temp, vr)` | capacitance per area and per perimeter |
| `mismatch(kind, l)` | avt, linear in 1/L |
| `extreme(quantity, kind, l, vgs, vds, vsb, pick)` | the corner and temperature where a quantity is greatest or least, the first of equal ones |

Interpolation in 1/L makes ID/W exact for a 1/L law between grid lengths. A gm/ID lookup ignores points below 1e-12 A/um, where the model floors its current and gm/ID exceeds 1/UT, and solves past the greatest gm/ID of the column. The long nfet dips past that peak and rises again by up to 1.7 1/V between 0.46 and 1.33 V, so the lookup takes the crossing of highest VGS, which carries the most current.

For designers, `icepole lookup KIND --corner C --temp T --l L --vgs V --vds V --vsb V` prints ID/W, gm/ID, gm/gds and fT at one point, and `icepole characterise --plots` draws gm/ID against ID/W, gm/gds and fT for every length at tt, 27 C, VDS = 1.65 V and VSB = 0 into `build/tables/KIND_tt_27C.png`.

## Checks

`tests/test_characterise.py` holds the tables against a second simulation or a hand calculation at one point a kind. The second simulation is an independent deck, `tests/cases/tables/second.sp`, with a device of W = 20 um in four fingers, read from terminal currents and small-signal runs at 1 MHz rather than from the model's operating-point values.

| Figure | Held against | Limit | Agreement seen |
|---|---|---|---|
| ID/W, gm/ID at L = 1 um, VGS 1.3 V, VDS 1.65 V, VSB 0.6 V | operating point and ac gate drive of the wider device | 2 % | 0.3 % or better |
| gm/gds, fT, Cgg, Cgd, Cdd, Css, gmb/ID, vth, VDSAT at the same point | ac drive of each terminal, operating point | 3 % | 0.4 % or better |
| ID/W, gm/ID at VSB 1.3 V, between two grid values | operating point of the wider device | 2 % | 1.2 % or better |
| gamma, flicker coefficient and exponent at L = 2 um, gm/ID 10 | input-referred noise of the wider device at 10 Hz, 1 kHz and 100 kHz | 5 % in density squared | 1.5 % or better |
| junction capacitance per area and per perimeter at 1 V | ac drive of off devices of other area and perimeter | 2 % | 0.1 % |
| weak-inversion gm/ID at 1e-9 A/um | slope of ln(ID/W) over VGS of the same table, 1/(n UT) | 3 %, and n between 1 and 3 | |
| vth of ss, ff, sf and fs against tt | the kit's corner shift of vth0 times the geometry factors of its subcircuit | 3 mV | |
| avt | a second draw of 40 pairs with seed 2, and sqrt(2) sw_mm_vth0 of the kit | factor 1.7 a length, 15 % pooled over the lengths | |

A 40-pair sigma has a relative spread of about 11 %, so two draws of one length may differ by a ratio of 1.4 at three standard deviations of the ratio. Pooled over the ten lengths the spread falls to about 4 %. The agreement column was read in a run of the tests against the tables of `make tables` on 2026-12-25. `tests/test_convert.py` holds the conversion against hand values on synthetic raw files, and `tests/test_tables.py` holds the loader against synthetic tables and every error case above.

## Kit facts the tables show

- In the kit's sf section the 5 V nfet is fast and the pfet slow (vth0 shifted by -45 mV and +80 mV in magnitude), and in fs the reverse, against the section names in the library's header. The tables keep the section names. The slowest pfet corner is therefore sf at -40 C.
- The nfet's gm/ID stays near 17.5 1/V over a wide range of weak inversion at 27 C, a slope factor of about 2.2. The pfet reaches 22 to 25 1/V.
- The flicker exponent is 0.89 for the nfet and 0.88 for the pfet at every corner and length. gamma spans 0.73 to 1.56 for the nfet, rising with L, and 0.37 to 0.63 for the pfet.
- avt pooled over the lengths is 11.8 mV um for the nfet and 16.9 mV um for the pfet, against 11.6 and 17.0 from the kit's mismatch parameters. A pfet pair of 40 um2 therefore has a sigma of about 2.7 mV, not the 3.6 mV of the plan's first characterisation.

## Build time

| Run | Workers | Time |
|---|---|---|
| `make tables` in the work tree, 2026-12-25, 8-core machine | 8 | 42.3 s for 32 processes, 7 to 11 s each |
| `.ci/run` on a clean clone with an empty HOME, 2026-12-25, same machine | 8 | 33.8 s for the processes, 37 s for the tables step |
| `icepole characterise --jobs 2` on the same machine, 2026-12-25 | 2 | 122.6 s |

The time of the tables step in CI is printed by `.ci/run` among its step times.
