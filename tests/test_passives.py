import importlib.util
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from icepole import characterise, passives, raw
from icepole.passives import PassiveError, Passives

ROOT = Path(__file__).resolve().parents[1]
TABLES = Path(os.environ.get("ICEPOLE_TABLES", ROOT / "build" / "tables"))
CASES = ROOT / "tests" / "cases" / "passives"

spec = importlib.util.spec_from_file_location("passive_cases", CASES / "write.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# synthetic ccomp of two 20 x 20 um mims: bottom 22 x 21 um, top 19 x 19 um
BOTTOM_SUBSTRATE = 10e-18 * 22 * 21 + 20e-18 * 2 * (22 + 21)
TOP_BOTTOM = 100e-18 * 19 * 19 + 50e-18 * 2 * (19 + 19)

# second simulation at the high corner, hot
SECOND = dict(section="hh", temp=125, current=1e-6, frequency=1e5,
              resistor_a="sky130_fd_pr__res_xhigh_po_1p41", width_a=1.41, length_a=6,
              resistor_b="sky130_fd_pr__res_xhigh_po_0p69", width_b=0.69, length_b=13,
              width_c=17.5, length_c=6)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = ([-+\d.e]+)$", stdout, re.MULTILINE)}


@pytest.fixture(scope="module")
def tables():
    return Passives(TABLES)


@pytest.fixture
def synthetic(tmp_path):
    return Passives(cases.write(tmp_path / "tables"))


# built tables against a second simulation and the kit's hand values

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    deck = (CASES / "second.sp").read_text().format(models=characterise.models(), **SECOND)
    folder = characterise.run_ngspice(tmp_path_factory.mktemp("passives") / "second", deck)
    return printed((folder / "ngspice.log").read_text())


def test_resistors_of_other_lengths_match_a_second_simulation(second, tables):
    for node, width, length in (("a", SECOND["width_a"], SECOND["length_a"]),
                                ("b", SECOND["width_b"], SECOND["length_b"])):
        assert length not in passives.RES_LENGTHS
        measured = second[f"v({node})"] / SECOND["current"]
        assert tables.resistance("high", SECOND["temp"], width, length) == pytest.approx(measured, rel=0.01)


def test_capacitor_of_another_size_matches_a_second_simulation(second, tables):
    size = (SECOND["width_c"], SECOND["length_c"])
    assert size not in passives.MIM_SIZES
    measured = -second["imag(i(vc))"] / (2 * math.pi * SECOND["frequency"])
    assert tables.capacitance("high", SECOND["temp"], *size) == pytest.approx(measured, rel=0.01)


# 2000 ohm/sq over the kit's weff, and the kit's 2 fF/um2
def test_sheet_resistance_and_mim_density_are_the_kit_values(tables):
    width = 1.41
    assert tables.sheet("typ", 27, width)[0] == pytest.approx(2000 * width / (width - 0.056), rel=0.01)
    assert tables.mim("typ", 27)["mim_ca"] == pytest.approx(2e-15, rel=0.01)
    assert list(tables.temperatures) == [-40, 27, 125]


# the kit's corners move the sheet and head resistance by 15 % and 12.5 %, and ca by 11.5 % and dw by 95 nm
def test_passive_corners_move_the_way_the_kit_does(tables):
    typical = tables.resistance("typ", 27, 1.41, 6)
    assert tables.resistance("high", 27, 1.41, 6) / typical == pytest.approx(1.15, abs=0.003)
    assert tables.resistance("low", 27, 1.41, 6) / typical == pytest.approx(0.85, abs=0.003)
    cap = tables.capacitance("typ", 27, 22.21, 22.21)
    for corner, area, grow in (("high", 2.23e-15, 0.245), ("low", 1.78e-15, 0.055)):
        hand = area * (22.21 + grow) ** 2 / (2e-15 * (22.21 + 0.15) ** 2)
        assert tables.capacitance(corner, 27, 22.21, 22.21) / cap == pytest.approx(hand, rel=1e-3)


# magic places the plates by the drawn size only, so a cell of another size follows from the stored margins
@pytest.mark.parametrize("size", [(22.21, 22.21), (6.5, 27.3)])
def test_mim_geometry_matches_another_generated_cell(size, tables, tmp_path):
    cell = passives.generate(tmp_path, [size])[0]
    assert size != passives.GEOMETRY_SIZE
    shapes = passives.predicted(tables.geometry, *size)
    origin = np.tile(cell["capm"][:2], 2)
    for name in ("bottom", "top"):
        assert cell[name] - origin == pytest.approx(shapes[name], abs=0.0025), name


def test_ccomp_plates_are_the_sizes_magic_draws(tables):
    shapes = passives.predicted(tables.geometry, 22.21, 22.21)
    assert shapes["bottom"][2:] - shapes["bottom"][:2] == pytest.approx((24.07, 22.61), abs=0.001)
    assert shapes["top"][2:] - shapes["top"][:2] == pytest.approx((21.82, 21.82), abs=0.001)


def test_kit_layer_capacitances_are_parsed():
    values = passives.coefficients(passives.technology())
    expected = dict(substrate_area=12.37, substrate_perimeter=40.99, overlap=84.03, fringe_top=70.52,
                    fringe_bottom=42.64)
    assert values == pytest.approx({name: value * 1e-18 for name, value in expected.items()}, rel=1e-9)


# conversion of raw files written from the hand tables

def converted(tmp_path, change=None):
    cases.write_raw(tmp_path / "passives.raw", cases.simulated(passives, "high", change))
    return passives.convert(tmp_path, "high")


def test_conversion_gives_back_the_hand_values(tmp_path):
    result = converted(tmp_path)
    for index, temp in enumerate(passives.TEMPERATURES):
        for column, width in enumerate(passives.WIDTHS):
            assert result["rsq"][index, column] == pytest.approx(cases.rsq("high", temp, width), rel=1e-9)
            assert result["rend"][index, column] == pytest.approx(cases.rend("high", temp, width), rel=1e-9)
        assert [result[name][index] for name in ("mim_ca", "mim_cp", "mim_c0")] == pytest.approx(
            cases.mim("high", temp), rel=1e-6)


# (2, -3, 1) is orthogonal to the line through the lengths 2, 8 and 20 um, so adding it
# leaves the fit alone and the residual at 2 um is its share, 2 e over R(2 um) + 2 e
def stretch_resistor(residual, temp=27):
    def change(at, point, sweep):
        if at != temp:
            return
        width = passives.WIDTHS[2]
        lengths = [cases.resistance(width, length, "high", temp) for length in passives.RES_LENGTHS]
        shift = residual / (1 - residual) * lengths[0] / 2
        for step, (value, sign) in enumerate(zip(lengths, (2, -3, 1))):
            point[f"i(vr2_{step})"] = -passives.RES_VOLTS / (value + sign * shift)
    return change


# likewise (25, 18, 55, -98) against area, perimeter and one for the four mim sizes, largest at 2 x 2 um
def stretch_capacitor(residual, temp=27):
    def change(at, point, sweep):
        if at != temp:
            return
        values = [cases.capacitance(width, length, "high", temp) for width, length in passives.MIM_SIZES]
        shift = residual / (1 - residual) * values[0] / 25
        for index, (value, sign) in enumerate(zip(values, (25, 18, 55, -98))):
            sweep[f"i(vc{index})"] = -2j * math.pi * passives.FREQUENCY * (value + sign * shift)
    return change


def test_fits_just_inside_their_limit_pass(tmp_path):
    converted(tmp_path, stretch_resistor(0.999e-3))
    converted(tmp_path, stretch_capacitor(0.999e-3))


def poke(plot, name, value):
    def change(temp, point, sweep):
        if temp == 125:
            (point if plot == "op" else sweep)[name] = value
    return change


def drop(name):
    def change(temp, point, sweep):
        if temp == -40:
            point.pop(name, None)
            sweep.pop(name, None)
    return change


def thermometer(offset):
    def change(temp, point, sweep):
        if temp == 27:
            point["i(vt)"] = -1 / (1000 * (1 + passives.THERMOMETER_TC * (temp + offset - 27)))
    return change


SPOILED_RAW = [
    pytest.param(stretch_resistor(1.001e-3), r"high 27 C: the line through R\(L\) of w=1.41 misses by 0.100%",
                 id="resistor fit"),
    pytest.param(stretch_capacitor(1.001e-3), "high 27 C: the area and perimeter fit .* misses by 0.100%",
                 id="capacitor fit"),
    pytest.param(drop("i(vr3_1)"), "high -40 C: plot 'Operating Point' has no vector i.vr3_1.", id="no resistor"),
    pytest.param(drop("i(vc2)"), "high -40 C: plot 'AC Analysis' has no vector i.vc2.", id="no capacitor"),
    pytest.param(poke("op", "i(vr0_2)", np.inf), r"high 125 C: i\(vr0_2\) is \[inf\]", id="infinite resistor"),
    pytest.param(poke("ac", "i(vc1)", complex(0, np.nan)), r"high 125 C: i\(vc1\) is", id="nan capacitor"),
    pytest.param(poke("op", "i(vr4_0)", 1e-6), "high 125 C: a resistor of w=5.73 carries no current",
                 id="reversed current"),
    pytest.param(poke("ac", "frequency", 1e5), "high 125 C: ac point at 100000 Hz", id="frequency"),
    pytest.param(thermometer(0.011), "high 27 C: the thermometer reads 27.011 C", id="warm"),
    pytest.param(thermometer(-0.011), "high 27 C: the thermometer reads 26.989 C", id="cold"),
]


@pytest.mark.parametrize("change, message", SPOILED_RAW)
def test_spoiled_simulations_are_refused(tmp_path, change, message):
    with pytest.raises(PassiveError, match=message):
        converted(tmp_path, change)


def test_thermometer_just_inside_its_limit_passes(tmp_path):
    converted(tmp_path, thermometer(0.009))
    converted(tmp_path, thermometer(-0.009))


def test_missing_plots_and_raw_files_are_refused(tmp_path):
    plots = cases.simulated(passives, "high")
    cases.write_raw(tmp_path / "passives.raw", plots[:-1])
    with pytest.raises(PassiveError, match="not an op and an ac plot for each of -40, 27, 125 C"):
        passives.convert(tmp_path, "high")
    (tmp_path / "passives.raw").unlink()
    with pytest.raises(raw.RawError, match="passives.raw: No such file"):
        passives.convert(tmp_path, "high")


def test_deck_holds_every_width_length_and_size():
    deck = passives.deck("low", "/models.lib")
    assert deck.splitlines()[1] == '.lib "/models.lib" ll'
    for width in passives.WIDTHS:
        assert deck.count(passives.resistor(width) + " ") == len(passives.RES_LENGTHS)
    assert deck.count(passives.MIM + " ") == len(passives.MIM_SIZES)
    assert "foreach temperature -40 27 125" in deck


# loader on synthetic tables

def test_lookups_are_the_hand_values(synthetic):
    width = 1.41
    assert synthetic.sheet("high", 125, width) == pytest.approx((cases.rsq("high", 125, width),
                                                                 cases.rend("high", 125, width)))
    assert synthetic.resistance("typ", 27, width, 6) == pytest.approx(cases.resistance(width, 6))
    assert synthetic.resistance("low", 76, 0.69, 13) == pytest.approx(cases.resistance(0.69, 13, "low", 76))
    assert synthetic.capacitance("low", -6.5, 17.5, 6) == pytest.approx(cases.capacitance(17.5, 6, "low", -6.5))
    assert list(synthetic.mim("high", 76).values()) == pytest.approx(cases.mim("high", 76))
    assert synthetic.mim_parasitics(20, 20) == pytest.approx({"bottom_substrate": BOTTOM_SUBSTRATE,
                                                              "top_bottom": TOP_BOTTOM})


def rewrite(edit):
    def spoil(root):
        arrays = cases.table()
        edit(arrays)
        cases.save(root, arrays)
    return spoil


def set_value(name, index, value):
    def edit(arrays):
        arrays[name][index] = value
    return edit


SPOILED_TABLES = [
    pytest.param(lambda root: (root / "passives.npz").unlink(), "passives.npz: no such table file", id="no table"),
    pytest.param(lambda root: (root / "manifest.json").unlink(), "manifest.json: no manifest", id="no manifest"),
    pytest.param(lambda root: (root / "manifest.json").write_text('{"kinds": []}'),
                 "manifest.json: the set was built without the passives", id="manifest without passives"),
    pytest.param(lambda root: (root / "passives.npz").write_text("not a table"), "passives.npz: unreadable",
                 id="garbage"),
    pytest.param(lambda root: (root / "passives.npz").write_bytes((root / "passives.npz").read_bytes()[:600]),
                 "passives.npz: unreadable", id="cut short"),
    pytest.param(rewrite(set_value("rsq", (1, 2, 0), np.nan)), "passives.npz: rsq holds 1 values that are not finite",
                 id="nan"),
    pytest.param(rewrite(set_value("mim_ca", (0, 0), np.inf)),
                 "passives.npz: mim_ca holds 1 values that are not finite", id="infinity"),
    pytest.param(rewrite(lambda arrays: arrays.pop("rend")), "passives.npz: no array rend", id="no rend"),
    pytest.param(rewrite(lambda arrays: arrays.pop("overlap")), "passives.npz: no array overlap", id="no overlap"),
    pytest.param(rewrite(lambda arrays: arrays.update(rend=arrays["rend"][:, :, :1])),
                 r"passives.npz: rend has shape \(3, 3, 1\), not \(3, 3, 2\)", id="short rend"),
    pytest.param(rewrite(set_value("rsq", (0, 0, 0), -1.0)), "passives.npz: rsq or mim_ca holds values that are not",
                 id="negative"),
    pytest.param(rewrite(lambda arrays: arrays.update(temperatures=np.array([27.0, -40.0, 125.0]))),
                 "passives.npz: temperatures is not a rising list", id="unsorted"),
]


@pytest.mark.parametrize("spoil, message", SPOILED_TABLES)
def test_spoiled_tables_are_refused(tmp_path, spoil, message):
    root = cases.write(tmp_path)
    spoil(root)
    with pytest.raises(PassiveError, match=message):
        Passives(root)


OUTSIDE = [
    pytest.param(lambda t: t.resistance("nokit", 27, 1.41, 6), "unknown corner 'nokit', not one of typ, high, low",
                 id="corner"),
    pytest.param(lambda t: t.resistance("tt", 27, 1.41, 6), "unknown corner 'tt'", id="device corner"),
    pytest.param(lambda t: t.capacitance("nokit", 27, 10, 10), "unknown corner 'nokit'", id="mim corner"),
    pytest.param(lambda t: t.resistance("typ", -40.001, 1.41, 6), "no table at -40.001 C, only from -40 to 125 C",
                 id="cold"),
    pytest.param(lambda t: t.capacitance("typ", 125.001, 10, 10), "no table at 125.001 C", id="hot"),
    pytest.param(lambda t: t.resistance("typ", 27, 1.0, 6), "width 1 um is not one the kit offers, 0.69, 1.41 um",
                 id="width"),
    pytest.param(lambda t: t.resistance("typ", 27, 1.409, 6), "width 1.409 um is not one the kit offers",
                 id="width near"),
    pytest.param(lambda t: t.sheet("typ", 27, 0.35), "width 0.35 um is not one the kit offers", id="width absent"),
    pytest.param(lambda t: t.resistance("typ", 27, 1.41, 0), "length 0 um is not positive", id="length"),
    pytest.param(lambda t: t.resistance("typ", "warm", 1.41, 6), "temperature 'warm' is not a number", id="words"),
    pytest.param(lambda t: t.capacitance("typ", 27, 1.99, 10), "mim w 1.99 um is outside 2 to 30 um", id="narrow"),
    pytest.param(lambda t: t.capacitance("typ", 27, 10, 30.01), "mim l 30.01 um is outside 2 to 30 um", id="long"),
    pytest.param(lambda t: t.mim_parasitics(10, 1.99), "mim l 1.99 um is outside", id="parasitics"),
]


@pytest.mark.parametrize("call, message", OUTSIDE)
def test_lookups_outside_the_tables_are_refused(synthetic, call, message):
    with pytest.raises(PassiveError, match=message):
        call(synthetic)


def test_lookups_at_the_edges_are_allowed(synthetic):
    assert synthetic.resistance("typ", -40, 0.69, 1e-3) > 0
    assert synthetic.capacitance("high", 125, 2, 30) > 0


# technology file

def tech(tmp_path, edit=None):
    text = (CASES / "extract.tech").read_text()
    path = tmp_path / "extract.tech"
    path.write_text(edit(text) if edit else text)
    return path


def test_coefficients_come_from_the_nominal_ngspice_style(tmp_path):
    values = passives.coefficients(tech(tmp_path))
    assert values == pytest.approx(dict(substrate_area=10e-18, substrate_perimeter=20e-18, overlap=100e-18,
                                        fringe_top=50e-18, fringe_bottom=40e-18))


SPOILED_TECH = [
    pytest.param(lambda text: text.replace(" defaultperimeter   allm3 metal3 20\n", ""),
                 "no defaultperimeter allm3 metal3 in the nominal ngspice extract style", id="no perimeter"),
    pytest.param(lambda text: text.replace(" defaultsideoverlap allm3 metal3 allm4 metal4 40\n", ""),
                 "no defaultsideoverlap allm3 metal3 allm4 metal4", id="no fringe"),
    pytest.param(lambda text: text.replace("allm4 metal4 allm3 metal3 100", "allm4 metal4 allm3 metal3 many"),
                 "defaultoverlap allm4 metal4 allm3 metal3 many ends in no number", id="word"),
    pytest.param(lambda text: text.replace("variants ()\n", "variants (orig)\n"),
                 "no defaultareacap allm3 metal3", id="no nominal variant"),
    pytest.param(lambda text: text.replace(" style ngspice", " style magic"), "no defaultareacap", id="no style"),
    pytest.param(lambda text: text.replace(" defaultperimeter   allm3 metal3 20\n",
                                           " defaultperimeter   allm3 metal3 20\n defaultperimeter allm3 metal3 21\n"),
                 "defaultperimeter allm3 metal3 is given as 2e-17, 2.1e-17", id="twice"),
]


@pytest.mark.parametrize("edit, message", SPOILED_TECH)
def test_spoiled_technology_files_are_refused(tmp_path, edit, message):
    with pytest.raises(PassiveError, match=message):
        passives.coefficients(tech(tmp_path, edit))


def test_missing_technology_file_is_refused(tmp_path):
    with pytest.raises(PassiveError, match="nokit.tech: No such file"):
        passives.coefficients(tmp_path / "nokit.tech")


# generated cell files

MAG = """magic
tech sky130A
magscale 1 2
<< metal3 >>
rect -40 -40 472 440
<< mimcap >>
rect 0 0 400 400
<< mimcapcontact >>
rect 39 39 361 361
<< metal4 >>
rect 39 39 361 361
<< end >>
"""


def test_plates_are_read_from_a_mag_file(tmp_path):
    path = tmp_path / "mim0.mag"
    path.write_text(MAG)
    cell = passives.plates(path, 0.005, 2.0, 2.0)
    assert cell["bottom"] == pytest.approx((-0.2, -0.2, 2.36, 2.2))
    assert cell["top"] == pytest.approx((0.195, 0.195, 1.805, 1.805))
    assert passives.margins(cell)["bottom_margin"] == pytest.approx((0.2, 0.36, 0.2, 0.2))


SPOILED_MAG = [
    pytest.param(lambda text: text.replace("rect 0 0 400 400", "rect 0 0 4OO 400"),
                 r"mim0.mag:7: garbled rect 'rect 0 0 4OO 400'", id="garbled"),
    pytest.param(lambda text: text.replace("<< mimcap >>\nrect 0 0 400 400\n", ""), "no mimcap in the generated cell",
                 id="no capm"),
    pytest.param(lambda text: text.replace("rect 0 0 400 400", "rect 0 0 400 402"),
                 "capm is 2 x 2.01 um, not 2 x 2 um", id="wrong size"),
]


@pytest.mark.parametrize("edit, message", SPOILED_MAG)
def test_spoiled_mag_files_are_refused(tmp_path, edit, message):
    path = tmp_path / "mim0.mag"
    path.write_text(edit(MAG))
    with pytest.raises(PassiveError, match=message):
        passives.plates(path, 0.005, 2.0, 2.0)


def test_missing_mag_file_is_refused(tmp_path):
    with pytest.raises(PassiveError, match="mim0.mag: unreadable"):
        passives.plates(tmp_path / "mim0.mag", 0.005, 2.0, 2.0)


# check of the mim parasitics against an extracted ccomp

def extraction(tmp_path, changes=None, total=None, count=1):
    text = (CASES / "ccomp.spice").read_text()
    for old, new in (changes or {}).items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    netlist = tmp_path / "ccomp.spice"
    netlist.write_text(text)
    report = json.loads((CASES / "report.json").read_text())
    if total is None:
        total = sum(float(value) for value in re.findall(r"^Cw\S* \S+ \S+ ([-+\d.e]+)$", text, re.MULTILINE)) * 1e15
    report["figures"]["ccomp.wiring_fF"] = total
    (tmp_path / "report.json").write_text(json.dumps(report))
    tables = cases.write(tmp_path / "tables")
    params = CASES / "ccomp.tcl"
    if count != 1:
        params = tmp_path / "ccomp.tcl"
        params.write_text((CASES / "ccomp.tcl").read_text().replace("count 1", f"count {count}"))
    return dict(report=tmp_path / "report.json", netlist=netlist, tables=tables, params=params)


def test_extraction_within_the_factor_passes(tmp_path):
    rows = passives.check_extraction(**extraction(tmp_path))
    assert [row[0] for row in rows] == ["out-x2 coupling", "x2 to substrate", "out-y2 coupling", "y2 to substrate"]
    assert rows[0][1:] == pytest.approx((TOP_BOTTOM, 38e-15, TOP_BOTTOM / 38e-15))
    assert rows[3][1:] == pytest.approx((BOTTOM_SUBSTRATE, 6.5e-15, BOTTOM_SUBSTRATE / 6.5e-15))


# 39.9 fF and 6.34 fF of the model against values set just inside and just past 1.25 either way
@pytest.mark.parametrize("line, value", [
    ("Cw1 out x2 3.8e-14", 39.9e-15 / 1.2499),
    ("Cw2 out y2 3.8e-14", 39.9e-15 * 1.2499),
    ("Cw3 sub x2 6.5e-15", 6.34e-15 / 1.2499),
    ("Cw4 sub y2 6.5e-15", 6.34e-15 * 1.2499),
])
def test_extraction_just_inside_the_factor_passes(tmp_path, line, value):
    changed = " ".join(line.split()[:3] + [f"{value:.6e}"])
    passives.check_extraction(**extraction(tmp_path, {line: changed}))


@pytest.mark.parametrize("line, value, message", [
    ("Cw1 out x2 3.8e-14", 39.9e-15 / 1.2501, "out-x2 coupling of the model, 39.90 fF, is 1.250 times"),
    ("Cw2 out y2 3.8e-14", 39.9e-15 * 1.2501, "out-y2 coupling of the model, 39.90 fF, is 0.800 times"),
    ("Cw3 sub x2 6.5e-15", 6.34e-15 / 1.2501, "x2 to substrate of the model, 6.34 fF, is 1.250 times"),
    ("Cw4 sub y2 6.5e-15", 6.34e-15 * 1.2501, "y2 to substrate of the model, 6.34 fF, is 0.800 times"),
])
def test_extraction_just_past_the_factor_fails(tmp_path, line, value, message):
    changed = " ".join(line.split()[:3] + [f"{value:.6e}"])
    with pytest.raises(PassiveError, match=message):
        passives.check_extraction(**extraction(tmp_path, {line: changed}))


@pytest.mark.parametrize("x2, y2, worst", [("2e-14", "3e-14", "out-x2"), ("3e-14", "2e-14", "out-y2"),
                                           ("6e-14", "5.5e-14", "out-x2"), ("5.5e-14", "6e-14", "out-y2")])
def test_the_worst_figure_is_named(tmp_path, x2, y2, worst):
    changes = {"Cw1 out x2 3.8e-14": f"Cw1 out x2 {x2}", "Cw2 out y2 3.8e-14": f"Cw2 out y2 {y2}"}
    with pytest.raises(PassiveError, match=f"^{worst} coupling of the model"):
        passives.check_extraction(**extraction(tmp_path, changes))


SPOILED_EXTRACTION = [
    pytest.param({"Cw3 sub x2 6.5e-15": "Cw3 sub x2"}, r"ccomp.spice:8: cannot read 'Cw3 sub x2' as a wiring",
                 id="no value"),
    pytest.param({"Cw3 sub x2 6.5e-15": "Cw3 sub x2 6.5e-1x5"}, "ccomp.spice:8: cannot read 'Cw3 sub x2 6.5e-1x5'",
                 id="garbled value"),
    pytest.param({"Cw5 x2 y2 5e-16": "C5 x2 y2 5e-16"}, "ccomp.spice:10: cannot read 'C5 x2 y2 5e-16'",
                 id="not a wiring capacitor"),
    pytest.param({"Cw5 x2 y2 5e-16": "Cw5 x2 n7 5e-16"}, "ccomp.spice:10: Cw5 joins n7, neither a port of ccomp",
                 id="unknown node"),
    pytest.param({"Cw3 sub x2 6.5e-15": "Cw3 sub y2 6.5e-15"}, "no Cw for x2 to substrate", id="no substrate cap"),
    pytest.param({".ends ccomp": ""}, "no subcircuit ccomp with its .ends", id="no ends"),
    pytest.param({".subckt ccomp out x2 y2": ".subckt pair out x2 y2"}, "no subcircuit ccomp", id="other cell"),
    pytest.param({"l=20 w=20\nX1": "l=20 w=21\nX1"}, r"mims of 21 x 20, 20 x 20 um, not of 20 x 20 um", id="size"),
    pytest.param({"X1 out x2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20": "X1 out x2 sky130_fd_pr__cap_mim_m3_1 l=20"},
                 r"ccomp.spice:4: no w and l", id="no width"),
]


@pytest.mark.parametrize("changes, message", SPOILED_EXTRACTION)
def test_spoiled_extractions_are_refused(tmp_path, changes, message):
    with pytest.raises(PassiveError, match=message):
        passives.check_extraction(**extraction(tmp_path, changes))


# two mims a capacitor carry twice the model's parasitics on each pair of nets
PAIRED = {"X1 out x2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20": "X1 out x2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n"
          "X2 out x2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20\nX3 out y2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
          "Cw1 out x2 3.8e-14": "Cw1 out x2 7.6e-14", "Cw2 out y2 3.8e-14": "Cw2 out y2 7.6e-14",
          "Cw3 sub x2 6.5e-15": "Cw3 sub x2 1.3e-14", "Cw4 sub y2 6.5e-15": "Cw4 sub y2 1.3e-14"}


def test_an_array_of_two_is_held_to_twice_the_model(tmp_path):
    rows = passives.check_extraction(**extraction(tmp_path, PAIRED, count=2))
    assert rows[0][1:] == pytest.approx((2 * TOP_BOTTOM, 76e-15, TOP_BOTTOM / 38e-15))
    assert rows[3][1:] == pytest.approx((2 * BOTTOM_SUBSTRATE, 13e-15, BOTTOM_SUBSTRATE / 6.5e-15))


def test_an_array_of_two_against_one_unit_of_the_model_fails(tmp_path):
    unpaired = dict(PAIRED)
    unpaired["Cw1 out x2 3.8e-14"] = "Cw1 out x2 3.8e-14"
    with pytest.raises(PassiveError, match="out-x2 coupling of the model, 79.80 fF, is 2.100 times"):
        passives.check_extraction(**extraction(tmp_path, unpaired, count=2))


@pytest.mark.parametrize("count, message", [(1, "2 mims from out to x2, not 1 as in"),
                                            (3, "2 mims from out to x2, not 3 as in")])
def test_a_count_other_than_the_extraction_is_refused(tmp_path, count, message):
    with pytest.raises(PassiveError, match=message):
        passives.check_extraction(**extraction(tmp_path, PAIRED, count=count))


@pytest.mark.parametrize("count", ["0", "1.5", "two"])
def test_a_count_that_is_no_whole_number_is_refused(tmp_path, count):
    paths = extraction(tmp_path)
    paths["params"] = tmp_path / "bad.tcl"
    paths["params"].write_text(f"w 20\nl 20\ncount {count}\n")
    with pytest.raises(PassiveError, match="count|not a number"):
        passives.check_extraction(**paths)


def test_netlist_other_than_the_report_is_refused(tmp_path):
    with pytest.raises(PassiveError, match="wiring adds up to 92.50 fF, but .* gives ccomp.wiring_fF 92.60 fF"):
        passives.check_extraction(**extraction(tmp_path, total=92.6))


def remove(file):
    def spoil(paths):
        (Path(paths["netlist"]).parent / file).unlink()
        return paths
    return spoil


def report(text):
    def spoil(paths):
        Path(paths["report"]).write_text(text)
        return paths
    return spoil


def elsewhere(name):
    def spoil(paths):
        return dict(paths, **{name: Path(paths["netlist"]).parent / "nokit"})
    return spoil


MISSING = [
    pytest.param(remove("report.json"), "report.json: no sign-off report", id="no report"),
    pytest.param(remove("ccomp.spice"), "ccomp.spice: unreadable", id="no netlist"),
    pytest.param(remove("tables/passives.npz"), "passives.npz: no such table file", id="no tables"),
    pytest.param(elsewhere("params"), "nokit: unreadable", id="no params"),
    pytest.param(report('{"figures": {"pair.wiring_fF": 1.0}}'), "report.json: no figure ccomp.wiring_fF",
                 id="no ccomp figure"),
    pytest.param(report('{"figures": {"ccomp.wiring_fF": "92.5"}}'), "report.json: no figure ccomp.wiring_fF",
                 id="figure as text"),
    pytest.param(report('{"figures": '), "report.json: unreadable", id="cut report"),
]


@pytest.mark.parametrize("spoil, message", MISSING)
def test_missing_inputs_of_the_check_are_refused(tmp_path, spoil, message):
    paths = spoil(extraction(tmp_path))
    with pytest.raises(PassiveError, match=message):
        passives.check_extraction(**paths)


def command(paths):
    return ["check-extraction"] + [f"--{name}={value}" for name, value in paths.items()]


def test_command_prints_a_table_and_passes(tmp_path, capsys):
    assert passives.main(command(extraction(tmp_path))) == 0
    out = capsys.readouterr().out
    assert re.search(r"^out-x2 coupling +39\.90 +38\.00 +1\.050$", out, re.MULTILINE)
    assert "every figure within a factor 1.25 of the extraction" in out


def test_command_fails_in_one_line(tmp_path, capsys):
    paths = extraction(tmp_path, {"Cw4 sub y2 6.5e-15": "Cw4 sub y2 9e-15"})
    assert passives.main(command(paths)) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["check-extraction: y2 to substrate of the model, 6.34 fF, is 0.704 times the extraction, "
                     "9.00 fF, past the factor 1.25"]

    Path(paths["report"]).unlink()
    assert passives.main(command(paths)) == 1
    assert capsys.readouterr().err.startswith("check-extraction: ")


@pytest.mark.parametrize("text, value", [("4.40977e-15", 4.40977e-15), ("6.5f", 6.5e-15), ("1.2P", 1.2e-12),
                                         ("3meg", 3e6), ("1m", 1e-3), ("2", 2.0), (".5fF", 0.5e-15)])
def test_spice_numbers_are_read(text, value):
    assert passives.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1e-", "1.2.3", "x1"])
def test_garbled_spice_numbers_are_refused(text):
    with pytest.raises(ValueError):
        passives.spice_number(text)
