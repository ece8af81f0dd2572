import argparse
import csv
import json
import math
import os

from pathlib import Path

import pytest

from icepole import circuit, handcheck
from icepole.check import CheckError
from icepole.handcheck import ABSOLUTE, FACTOR, FIGURES, RELATIVE
from icepole.model import Model
from test_oppoint import node, simulated_as_predicted, synthetic_sizing, write_runs

FIGURE = {figure.name: figure for figure in FIGURES}
C1 = 0.2e-12
TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"


# synthetic sizing and build folder

def handcheck_sizing():
    sizing = synthetic_sizing()
    for index, entry in enumerate(sizing["corners"].values()):
        entry["cc_f"] = 2e-12
        entry["currents"].update(mirror_left=entry["devices"]["MB1"]["id"], tail=2e-5)
        entry["loop"] = {"pm_deg": 62.0 - 4 * index, "ugf_mhz": 8.0 - index, "dc_gain_db": 110.0 - 2 * index,
                         "gm_db": 12.0 + index}
        entry["noise_nv"] = {"100000": 18.0 + index}
        entry["offset_mv"] = 1.2 + 0.1 * index
        entry["slew_vus"] = 10.0 - 2 * index
    return sizing


def as_predicted(sizing):
    return {(figure.name, corner): handcheck.predicted(sizing, figure, corner)
            for figure in FIGURES for corner in sizing["corners"]}


def write_values(build, values):
    rows = {"slew": [["slew_rise", "tt", "9.0", "V/us", "schematic"]]}
    for (name, corner), value in values.items():
        where = f"{corner}, sigma of 40 samples" if name == "offset_sigma" else corner
        rows.setdefault(FIGURE[name].bench, []).append([name, where, repr(value), FIGURE[name].unit, "schematic"])
    for bench, lines in rows.items():
        path = handcheck.bench_folder(build, bench) / "values.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(handcheck.COLUMNS)
            writer.writerows(lines)


def write_build(build, sizing, values=None, runs=None):
    write_values(build, values or as_predicted(sizing))
    write_runs(handcheck.bench_folder(build, "oppoint") / "oppoint", runs or simulated_as_predicted(sizing))
    return build


def shifted(kind, bound, predicted, scale, sign):
    if kind == ABSOLUTE:
        return predicted + sign * bound * scale
    if kind == RELATIVE:
        return predicted * (1 + sign * bound * scale)
    return predicted * (bound * scale) ** sign


# each bound just inside and just past, above and below

BOUNDS = [(figure.name, figure.kind, figure.bound) for figure in FIGURES]
BOUNDS += [(name + "_relation", kind, bound) for name, (kind, bound) in handcheck.RELATION_BOUNDS.items()]
SIDES = [(sign, scale, scale > 1) for sign in (1, -1) for scale in (0.999, 1.001)]


@pytest.mark.parametrize("sign, scale, beyond", SIDES,
                         ids=[f"{'above' if s > 0 else 'below'} {'past' if b else 'inside'}" for s, _, b in SIDES])
@pytest.mark.parametrize("name, kind, bound", BOUNDS, ids=[name for name, _, _ in BOUNDS])
def test_each_bound_just_inside_and_just_past(name, kind, bound, sign, scale, beyond):
    simulated = shifted(kind, bound, 40.0, scale, sign)
    item = handcheck.compare(name, "ss_cold", 40.0, simulated, "unit", kind, bound)
    assert item.beyond is beyond
    assert (simulated > 40.0) is (sign > 0)


def test_a_ratio_of_a_figure_not_positive_is_an_error():
    with pytest.raises(CheckError, match="must be positive"):
        handcheck.compare("offset_sigma", "tt", 1.2, -1.2, "mV", RELATIVE, 0.15)
    with pytest.raises(CheckError, match="is not a number"):
        handcheck.compare("dc_gain", "tt", 110.0, math.nan, "dB", ABSOLUTE, 3.0)


# the worst, in both orders

def item(name, corner, predicted, simulated):
    figure = FIGURE[name]
    return handcheck.compare(name, corner, predicted, simulated, figure.unit, figure.kind, figure.bound)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_unequal_items_follows_the_value(order):
    items = [item("phase_margin", "tt", 60.0, 62.5), item("phase_margin", "ss_cold", 60.0, 57.0)][::order]
    assert handcheck.worst(items).corner == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_items_of_other_units_rank_by_their_bounds(order):
    # 3 deg is 1.5 bounds, 6 % is 1.2 and a factor 2 is log 2 / log 1.5 = 1.71
    items = [item("phase_margin", "tt", 60.0, 63.0), item("unity_gain_frequency", "tt", 10.0, 10.6),
             item("slew_rate", "tt", 10.0, 5.0)][::order]
    assert [entry.excess for entry in items][::order] == pytest.approx([1.5, 1.2, math.log(2) / math.log(1.5)])
    assert handcheck.worst(items).figure == "slew_rate"


@pytest.mark.parametrize("order", [1, -1])
def test_no_crossing_predicted_ranks_first_and_is_beyond(order):
    none = item("gain_margin", "ss_cold", math.inf, 12.0)
    assert none.beyond
    items = [item("dc_gain", "tt", 110.0, 150.0), none][::order]
    assert handcheck.worst(items) is none


def test_the_worst_of_nothing_is_an_error():
    with pytest.raises(CheckError, match="no items"):
        handcheck.worst([])


# values.csv

ROWS = {"dc_gain": "dB", "offset_sigma": "mV"}
VALUES = """row,where,value,unit,netlist
dc_gain,tt,110.0,dB,schematic
dc_gain,ss_cold,108.0,dB,schematic
offset_sigma,"tt, sigma of 40 samples",1.2,mV,schematic
offset_sigma,"ss_cold, sigma of 40 samples",1.3,mV,schematic
slew_rise,"tt, rising edge",9.0,V/us,layout
"""


def test_the_rows_read_come_back_and_others_are_ignored(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert handcheck.read_values(tmp_path / "values.csv", ROWS, ["tt", "ss_cold"]) == {
        "dc_gain": {"tt": 110.0, "ss_cold": 108.0}, "offset_sigma": {"tt": 1.2, "ss_cold": 1.3}}


VALUE_ERRORS = [
    pytest.param(None, "no such values file", id="missing"),
    pytest.param(("", ""), "the first line is not", id="empty"),
    pytest.param(("row,where,value,unit,netlist", "row,corner,value,unit,netlist"), "the first line is not",
                 id="first line"),
    pytest.param(("108.0,dB,schematic", "108.0,dB"), "unparsed line", id="too few fields"),
    pytest.param(("dc_gain,ss_cold", "dc_gain,ff_hot"), "'ff_hot', which is not a corner", id="unknown corner"),
    pytest.param(("dc_gain,ss_cold", "dc_gain,tt"), "dc_gain at tt repeated", id="repeated corner"),
    pytest.param(("108.0,dB", "108.0,V"), "in 'V', not dB", id="unit"),
    pytest.param(("108.0,dB,schematic", "108.0,dB,layout"), "on the layout netlist", id="netlist"),
    pytest.param(("dc_gain,ss_cold,108.0,dB,schematic\n", ""), "no dc_gain at ss_cold", id="missing corner"),
    pytest.param(("108.0", "nan"), "'nan' is not a number", id="nan"),
    pytest.param(("108.0", "abc"), "'abc' is not a number", id="abc"),
    pytest.param(("ss_cold, sigma of 40", "ss_cold, sigma of 20"), "is not the sigma of 40 samples",
                 id="offset of 20 samples"),
    pytest.param(('"ss_cold, sigma of 40 samples"', "ss_cold"), "is not the sigma of 40 samples",
                 id="offset without statistic"),
    pytest.param(("dc_gain,ss_cold", 'dc_gain,"ss_cold, sigma of 40 samples"'), "is not one corner",
                 id="plain row with statistic"),
]


@pytest.mark.parametrize("edit, message", VALUE_ERRORS)
def test_a_values_file_that_cannot_be_read_is_an_error(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    if edit:
        old, new = edit
        assert old in VALUES
        path.write_text(VALUES.replace(old, new, 1) if old else "")
    with pytest.raises(CheckError, match=message):
        handcheck.read_values(path, ROWS, ["tt", "ss_cold"])


# predictions

def without(*path):
    def edit(sizing):
        record = sizing["corners"]["ss_cold"]
        for key in path[:-1]:
            record = record[key]
        record.pop(path[-1])
    return edit


PREDICTION_ERRORS = [
    pytest.param("phase_margin", without("loop"), "sizing corner ss_cold: no loop", id="loop"),
    pytest.param("unity_gain_frequency", without("loop", "ugf_mhz"), "ss_cold loop: no ugf_mhz", id="ugf"),
    pytest.param("input_noise", lambda s: s["corners"]["ss_cold"].update(noise_nv={"1000": 40.0}),
                 "noise_nv: no 100000", id="noise"),
    pytest.param("reference_current", without("currents", "mirror_left"), "currents: no mirror_left", id="MB1"),
    pytest.param("offset_sigma", without("offset_mv"), "ss_cold: no offset_mv", id="offset"),
    pytest.param("slew_rate", without("slew_vus"), "ss_cold: no slew_vus", id="slew"),
    pytest.param("phase_margin", lambda s: s["corners"]["ss_cold"]["loop"].update(pm_deg=None),
                 "pm_deg None is not a number", id="null phase margin"),
    pytest.param("dc_gain", lambda s: s["corners"].pop("ss_cold"), "sizing: no corner ss_cold", id="corner"),
]


@pytest.mark.parametrize("name, edit, message", PREDICTION_ERRORS)
def test_a_missing_prediction_is_an_error(name, edit, message):
    sizing = handcheck_sizing()
    edit(sizing)
    with pytest.raises(CheckError, match=message):
        handcheck.predicted(sizing, FIGURE[name], "ss_cold")


def test_no_gain_margin_predicted_is_infinite_and_beyond():
    sizing = handcheck_sizing()
    sizing["corners"]["ss_cold"]["loop"]["gm_db"] = None
    predicted = handcheck.predicted(sizing, FIGURE["gain_margin"], "ss_cold")
    assert predicted == math.inf
    assert item("gain_margin", "ss_cold", predicted, 13.0).beyond


def test_currents_are_predicted_in_microamperes():
    sizing = handcheck_sizing()
    assert handcheck.predicted(sizing, FIGURE["reference_current"], "tt") == pytest.approx(10.0)


# relations at tt, by hand

def relation_sizing():
    sizing = handcheck_sizing()
    tt = sizing["corners"]["tt"]
    for name, gm, gds in (("M2", 1e-4, 1e-6), ("M4", 1e-4, 2e-6), ("M6", 3e-4, 1e-6), ("M8", 1e-4, 0.5e-6),
                          ("M10", 2e-4, 1e-6), ("MON", 4e-4, 1e-5), ("MOP", 6e-4, 2e-5)):
        tt["devices"][name].update(gm=gm, gds=gds)
    tt.update(cc_f=2e-12, cload=5e-12)
    tt["currents"]["tail"] = 2e-5
    return sizing


def test_the_relations_at_tt_match_a_hand_calculation():
    values, terms = handcheck.relation_values(relation_sizing(), C1)

    # ro4 || ro2 = 0.5 || 1 MOhm, ro8 = 2 MOhm, ro_MON || ro_MOP = 100 || 50 kOhm
    rocas_n = 3e-4 * 1e6 * (1 / 3 * 1e6)
    rocas_p = 2e-4 * 1e6 * 2e6
    assert (rocas_n, rocas_p) == pytest.approx((1e8, 4e8))
    gain = 1e-4 * (1e8 * 4e8 / 5e8) * (4e-4 + 6e-4) * (1e5 * 5e4 / 1.5e5)
    assert values["dc_gain"] == pytest.approx(20 * math.log10(gain), rel=1e-6)
    assert values["dc_gain"] == pytest.approx(108.5194, abs=1e-4)

    unity = 1e-4 / (2 * math.pi * 2e-12)
    assert values["unity_gain_frequency"] == pytest.approx(unity / 1e6, rel=1e-6)

    # gm2 = 1 mS over the output pair, gmc = 0.5 mS over the cascodes
    pair = math.sqrt(1e-3 * 5e-4 / (0.2e-12 * 5e-12)) / (2 * math.pi)
    assert terms["fp23"] == pytest.approx(pair, rel=1e-6)
    assert values["phase_margin"] == pytest.approx(90 - 2 * math.degrees(math.atan(unity / pair)), rel=1e-6)

    assert values["slew_rate"] == pytest.approx(2e-5 / 2e-12 / 1e6, rel=1e-6)


def test_doubling_gm1_doubles_the_unity_gain_frequency():
    sizing = relation_sizing()
    before = handcheck.relation_values(sizing, C1)[0]
    sizing["corners"]["tt"]["devices"]["M2"]["gm"] *= 2
    after = handcheck.relation_values(sizing, C1)[0]
    assert after["unity_gain_frequency"] / before["unity_gain_frequency"] == pytest.approx(2, rel=1e-12)
    assert after["dc_gain"] - before["dc_gain"] == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_the_other_relations_are_the_sizings_own_figures():
    sizing = relation_sizing()
    values = handcheck.relation_values(sizing, C1)[0]
    assert values["offset_sigma"] == 1.2
    assert values["input_noise"] == 18.0


def test_a_gds_of_zero_is_an_error():
    sizing = relation_sizing()
    sizing["corners"]["tt"]["devices"]["M4"]["gds"] = 0.0
    with pytest.raises(CheckError):
        handcheck.relation_values(sizing, C1)


# the whole check on a build folder

def test_a_build_as_predicted_has_no_disagreement(tmp_path):
    sizing = handcheck_sizing()
    result = handcheck.run_check(sizing, write_build(tmp_path, sizing), C1)
    assert handcheck.disagreements(result) == {}
    assert len(result.items) == len(FIGURES) * 2
    assert {entry.figure for entry in result.relations} == {name + "_relation" for name in handcheck.RELATION_BOUNDS}


@pytest.mark.parametrize("name", list(FIGURE))
def test_one_figure_past_its_bound_is_the_one_disagreement(tmp_path, name):
    sizing = handcheck_sizing()
    values = as_predicted(sizing)
    predicted = values[name, "ss_cold"]
    simulated = values[name, "ss_cold"] = shifted(FIGURE[name].kind, FIGURE[name].bound, predicted, 1.001, 1)
    found = handcheck.disagreements(handcheck.run_check(sizing, write_build(tmp_path, sizing, values), C1))
    assert list(found) == [name]
    line = found[name]
    assert f"{simulated:.4g} {FIGURE[name].unit} simulated against {predicted:.4g} " in line
    assert "at ss_cold" in line and "also beyond" not in line


def test_an_operating_point_off_its_bound_is_the_oppoint_disagreement(tmp_path):
    sizing = handcheck_sizing()
    runs = simulated_as_predicted(sizing)
    node("x2", 0.05)(runs["ss_cold"])
    found = handcheck.disagreements(handcheck.run_check(sizing, write_build(tmp_path, sizing, runs=runs), C1))
    assert found == {"oppoint": "operating point beyond its bounds: node 1"}



def test_the_bias_bench_off_mb1s_probe_is_the_probe_disagreement(tmp_path):
    sizing = handcheck_sizing()
    runs = simulated_as_predicted(sizing)
    runs["tt"]["devices"]["MB1"]["id"] *= 1.03
    found = handcheck.disagreements(handcheck.run_check(sizing, write_build(tmp_path, sizing, runs=runs), C1))
    assert list(found) == ["reference_probe"]
    assert "-2.91 %" in found["reference_probe"]


def test_no_gain_margin_predicted_is_written_as_null(tmp_path):
    sizing = handcheck_sizing()
    values = as_predicted(sizing)
    sizing["corners"]["tt"]["loop"]["gm_db"] = None
    result = handcheck.run_check(sizing, write_build(tmp_path, sizing, values), C1)
    text = json.dumps(handcheck.record(result, "sizing", "build"), allow_nan=False)
    [entry] = [item for item in json.loads(text)["items"] if item["figure"] == "gain_margin" and item["corner"] == "tt"]
    assert entry["predicted"] is None and entry["beyond"]

# pending list

PENDING = """opamp:spec:dc_gain                  met on the schematic at every corner
icepole:hand_check:dc_gain          dc gain beyond 3 dB at ss_cold
icepole:hand_checks:slew_rate       another key
icepole:targets                     sizing short of its design targets
"""


def test_the_pending_list_names_its_hand_check_rows(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    assert handcheck.read_pending(tmp_path / "pending") == ["dc_gain"]


def test_a_disagreement_without_its_row_is_a_problem():
    assert handcheck.pending_problems({"dc_gain": "", "slew_rate": ""}, ["dc_gain"]) == [
        "icepole:hand_check:slew_rate is a disagreement that the pending list does not hold"]


def test_a_row_without_a_disagreement_is_a_problem():
    assert handcheck.pending_problems({"dc_gain": ""}, ["dc_gain", "oppoint"]) == [
        "icepole:hand_check:oppoint is pending, but no disagreement stands under it"]


def test_a_bare_row_or_a_missing_list_is_an_error(tmp_path):
    (tmp_path / "pending").write_text(PENDING + "icepole:hand_check                  no figure\n")
    with pytest.raises(CheckError, match="names no figure"):
        handcheck.read_pending(tmp_path / "pending")
    with pytest.raises(CheckError, match="no pending list"):
        handcheck.read_pending(tmp_path / "none")


# C1 of the committed sizing from the tables

# the drains and sources at x2 and y2, and each one's diagonal charge
AT_X2_Y2 = (("M2", "cdd", "cdb"), ("M4", "cdd", "cdb"), ("M6", "css", "csb"), ("M8", "cdd", "cdb"),
            ("M10", "css", "csb"))


def test_c1_is_the_devices_at_x2_and_y2_with_the_schematics_passives(sizing, monkeypatch):
    c1 = handcheck.x2_y2_capacitance(sizing, TABLES)
    model = Model(sizing, TABLES)
    devices = model.small_signal(model.operating_point(handcheck.DESIGN_CORNER))
    assert c1 == pytest.approx(sum(devices[name][charge] + devices[name][junction]
                                   for name, charge, junction in AT_X2_Y2), rel=1e-9)

    # a drawn block's MIM bottom plates would land on x2 and y2 beside the devices
    def drawn(self, corner):
        return circuit.loop_passives(self.passives, self.sizes, self.environment(corner), drawn=True)

    plates = drawn(model, handcheck.DESIGN_CORNER)
    assert plates["cc1_bottom"] > 0
    monkeypatch.setattr(Model, "passives_of", drawn)
    assert handcheck.x2_y2_capacitance(sizing, TABLES) == pytest.approx(
        c1 + plates["cc1_bottom"] + plates["cc2_bottom"], rel=1e-9)


def test_c1_of_a_sizing_without_the_design_corner_is_an_error(sizing):
    broken = dict(sizing, corners={name: entry for name, entry in sizing["corners"].items()
                                   if name != handcheck.DESIGN_CORNER})
    with pytest.raises(CheckError, match=f"C1 at {handcheck.DESIGN_CORNER}: sizing: no corner"):
        handcheck.x2_y2_capacitance(broken, TABLES)


# command line

def arguments(tmp_path, sizing, pending):
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    (tmp_path / "pending").write_text(pending)
    return argparse.Namespace(sizing=str(tmp_path / "sizing.json"), tables=str(tmp_path / "tables"),
                              build=str(tmp_path / "build"), root=str(tmp_path), run=False,
                              pending=str(tmp_path / "pending"), out=str(tmp_path / "check" / "check.md"))


@pytest.fixture
def fixed_capacitance(monkeypatch):
    monkeypatch.setattr(handcheck, "x2_y2_capacitance", lambda sizing, tables: C1)


def moved_build(tmp_path, sizing):
    values = as_predicted(sizing)
    values["dc_gain", "ss_cold"] += 3.5
    return write_build(tmp_path / "build", sizing, values)


def test_the_command_writes_its_reports_when_the_list_agrees(tmp_path, capsys, fixed_capacitance):
    sizing = handcheck_sizing()
    moved_build(tmp_path, sizing)
    assert handcheck.main(arguments(tmp_path, sizing, PENDING)) == 0
    assert capsys.readouterr().out.startswith("icepole:hand_check:dc_gain  111.5 dB simulated against 108 dB")
    out = tmp_path / "check"
    assert {path.name for path in out.iterdir()} >= {"check.md", "check.json", "oppoint.md", "bias.md"}
    assert list(json.loads((out / "check.json").read_text())["disagreements"]) == ["dc_gain"]


def test_the_command_fails_in_one_line_when_the_list_lacks_a_row(tmp_path, capsys, fixed_capacitance):
    sizing = handcheck_sizing()
    moved_build(tmp_path, sizing)
    pending = "".join(line for line in PENDING.splitlines(True) if "hand_check:" not in line)
    assert handcheck.main(arguments(tmp_path, sizing, pending)) == 1
    error = capsys.readouterr().err
    assert error.startswith("check: icepole:hand_check:dc_gain is a disagreement") and error.count("\n") == 1


def spoil_values(bench, text):
    def edit(build):
        path = handcheck.bench_folder(build, bench) / "values.csv"
        path.unlink() if text is None else path.write_text(path.read_text().replace(*text))
    return edit


@pytest.mark.parametrize("edit, message", [
    pytest.param(spoil_values("loop", None), "no such values file", id="missing"),
    pytest.param(spoil_values("noise", ("18.0,", "nan,")), "'nan' is not a number", id="garbled"),
])
def test_the_command_fails_in_one_line_on_a_bad_values_file(tmp_path, capsys, fixed_capacitance, edit, message):
    sizing = handcheck_sizing()
    edit(write_build(tmp_path / "build", sizing))
    assert handcheck.main(arguments(tmp_path, sizing, "")) == 1
    error = capsys.readouterr().err
    assert error.startswith("check: ") and message in error and error.count("\n") == 1
    assert not (tmp_path / "check").exists()


# the sign-off command's status

STAND_IN = """#!/bin/sh
printf '%s\\n' "$LINES"
exit $STATUS
"""


@pytest.mark.parametrize("status, lines, fails", [
    (0, "row dc_gain, met on the schematic: 99 dB", False),
    (1, "row phase_margin, missed on the schematic: 48.99 deg (at least 55) at ff_hot", False),
    (1, "loop ff_hot: ngspice stopped; see run.log", True),
    (1, "row phase_margin, met on the schematic: 64 deg", True),
    (2, "row phase_margin, missed on the schematic: 48.99 deg", True),
])
def test_a_missed_row_is_the_only_failure_the_run_may_end_with(tmp_path, monkeypatch, status, lines, fails):
    (tmp_path / "bin").mkdir()
    command = tmp_path / "bin" / "signoff"
    command.write_text(STAND_IN)
    command.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    monkeypatch.setenv("STATUS", str(status))
    monkeypatch.setenv("LINES", lines)
    if fails:
        with pytest.raises(CheckError, match=f"failed with status {status}"):
            handcheck.simulate("loop", tmp_path, tmp_path / "loop.log")
    else:
        handcheck.simulate("loop", tmp_path, tmp_path / "loop.log")
