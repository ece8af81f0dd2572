import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from icepole import check, circuit, cli, reference
from icepole.check import CheckError

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")

PREDICTED = {"tt": 5.721e-6, "ss_cold": 3.777e-6}
TEMPS = {"tt": 27.0, "ss_cold": -40.0}
LOG = "Note: Simulation executed from .control section\n"


# synthetic sizing, bias values and operating-point run

def synthetic_sizing():
    corners = {}
    for corner, current in PREDICTED.items():
        devices = {name: {"id": 1e-5, "vgs": 1.0, "vds": 0.5, "vdsat": 0.2, "headroom": 0.3}
                   for name in circuit.DEVICES}
        devices["MB1"]["id"] = current

        # MB2's leg sits 7 % below MB1's, so a check that read it would miss at every corner
        currents = {"iref": 0.93 * current, "mirror_left": current, "supply": 3e-4}
        corners[corner] = {"temp": TEMPS[corner], "vcm": 1.65, "cload": 5e-12, "nodes": {"vbn": 0.87, "st": 0.01},
                           "devices": devices, "currents": currents}
    return {"generator": "tests", "corners": corners}


def values_text(currents):
    lines = [",".join(reference.COLUMNS)]
    lines += [f"reference_current,{corner},{current * 1e6!r},uA,schematic" for corner, current in currents.items()]
    lines += [f"startup_leak,{corner},2.1713e-06,uA,schematic" for corner in currents]
    return "\n".join(lines) + "\n"


def probe_text(current, isub=0.0, temp=TEMPS["tt"]):
    lines = ["bench vcm 1.65", "bench cload 5e-12", f"bench temp {temp!r}", "source vdd 0.0003", "node vbn 0.87",
             "node st 0.01"]
    for name in circuit.DEVICES:
        figures = dict.fromkeys(check.FIGURES, 0.5)
        figures.update(id=1e-5, isub=0.0)
        if name == "MB1":
            figures.update(id=current, isub=isub)
        lines += [f"device xdut.x{name.lower()} {figure} {value!r}" for figure, value in figures.items()]
    return "\n".join(lines + ["end"]) + "\n"


def written(tmp_path, simulated=None, probe=PREDICTED["tt"], isub=0.0):
    values = tmp_path / "values.csv"
    values.write_text(values_text({**PREDICTED, **(simulated or {})}))
    folder = tmp_path / "oppoint"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / check.PRINTED).write_text(probe_text(probe, isub))
    (folder / "tt" / check.LOG).write_text(LOG)
    return values, folder


def judged(tmp_path, **changes):
    return reference.check_bias(synthetic_sizing(), *written(tmp_path, **changes))[0]


def beyond(items):
    return {(item.corner, item.against) for item in items if item.beyond}


def test_values_as_predicted_have_no_difference(tmp_path):
    items = judged(tmp_path)
    assert [(item.corner, item.against) for item in items] == [("tt", "sizing"), ("ss_cold", "sizing"),
                                                                ("tt", "MB1 probe")]
    assert beyond(items) == set()
    assert all(item.difference == pytest.approx(0, abs=1e-12) for item in items)


def test_the_prediction_is_mb1s_leg(tmp_path):
    [tt, ss_cold, _] = judged(tmp_path)
    assert (tt.compared, ss_cold.compared) == (PREDICTED["tt"], PREDICTED["ss_cold"])


# bounds, each just inside and just past

def at_ss_cold(factor):
    return {"simulated": {"ss_cold": PREDICTED["ss_cold"] * factor}}


def probe(factor, isub=0.0):
    return {"probe": PREDICTED["tt"] / factor, "isub": isub}


BOUNDS = [
    pytest.param(at_ss_cold(1.0499), set(), id="sizing inside"),
    pytest.param(at_ss_cold(1.0501), {("ss_cold", "sizing")}, id="sizing past"),
    pytest.param(at_ss_cold(0.9501), set(), id="sizing inside below"),
    pytest.param(at_ss_cold(0.9499), {("ss_cold", "sizing")}, id="sizing past below"),
    pytest.param({"simulated": {"tt": PREDICTED["tt"] * 1.0501}, "probe": PREDICTED["tt"] * 1.0501},
                 {("tt", "sizing")}, id="sizing past at tt"),
    pytest.param(probe(1.0099), set(), id="probe inside"),
    pytest.param(probe(1.0101), {("tt", "MB1 probe")}, id="probe past"),
    pytest.param(probe(0.9901), set(), id="probe inside below"),
    pytest.param(probe(0.9899), {("tt", "MB1 probe")}, id="probe past below"),
    pytest.param(probe(1.0, isub=0.0103 * PREDICTED["tt"]), {("tt", "MB1 probe")}, id="isub counts"),
]


@pytest.mark.parametrize("changes, expected", BOUNDS)
def test_each_bound_just_inside_and_just_past(tmp_path, changes, expected):
    assert beyond(judged(tmp_path, **changes)) == expected


# the largest, in both orders

@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_the_largest_difference_follows_the_value(tmp_path, first, second):
    simulated = {"tt": PREDICTED["tt"] * (1 + first), "ss_cold": PREDICTED["ss_cold"] * (1 + second)}
    items = judged(tmp_path, simulated=simulated, probe=simulated["tt"])[:2]
    expected = "ss_cold" if abs(second) > abs(first) else "tt"
    assert reference.largest(items).corner == expected
    assert reference.largest(items[::-1]).corner == expected


def test_of_equal_differences_the_first_is_the_largest():
    items = [reference.Item(corner, "sizing", 1.0 + difference, 1.0, difference, 0.05, False)
             for corner, difference in (("tt", 0.25), ("ss_cold", -0.25))]
    assert reference.largest(items).corner == "tt"
    assert reference.largest(items[::-1]).corner == "ss_cold"


# what cannot be read is an error

def edit_values(change):
    def edit(sizing, values, folder):
        values.write_text(change(values.read_text()))
    return edit


def replace_values(old, new):
    def change(text):
        assert old in text, old
        return text.replace(old, new, 1)
    return edit_values(change)


def edit_sizing(change):
    def edit(sizing, values, folder):
        change(sizing["corners"])
    return edit


def edit_run(name, change):
    def edit(sizing, values, folder):
        path = folder / "tt" / name
        path.write_text(change(path.read_text()))
    return edit


def remove(path):
    def edit(sizing, values, folder):
        target = values if path == "values" else folder / path
        shutil.rmtree(target) if target.is_dir() else target.unlink()
    return edit


TT = f"reference_current,tt,{PREDICTED['tt'] * 1e6!r},uA,schematic\n"
SS_COLD = f"reference_current,ss_cold,{PREDICTED['ss_cold'] * 1e6!r},uA,schematic\n"

ERRORS = [
    pytest.param(remove("values"), "values.csv: no such values file", id="no values"),
    pytest.param(edit_values(lambda text: ""), "the first line is not row,where,value,unit,netlist",
                 id="empty values"),
    pytest.param(replace_values("unit,netlist", "unit"), "the first line is not", id="other columns"),
    pytest.param(replace_values(TT, "reference_current,tt,5.72,uA\n"), "line 2: unparsed line", id="short line"),
    pytest.param(replace_values(TT, TT + "\n"), "line 3: unparsed line ''", id="blank line"),
    pytest.param(replace_values(TT, 'reference_current,"tt,5.72,uA,schematic\n'), "line 2: unparsed line",
                 id="open quote"),
    pytest.param(replace_values(TT, f"reference_current,tt,{'5' * 200000},uA,schematic\n"), "line 2: unparsed line",
                 id="field beyond the csv limit"),
    pytest.param(replace_values(SS_COLD, ""), "no reference_current at ss_cold", id="corner missing"),
    pytest.param(replace_values(SS_COLD, SS_COLD + SS_COLD), "line 4: reference_current at ss_cold repeated",
                 id="corner repeated"),
    pytest.param(replace_values(SS_COLD, SS_COLD.replace("ss_cold", "ff_hot")),
                 "'ff_hot', which is not a corner of the sizing", id="unknown corner"),
    pytest.param(edit_values(lambda text: text.replace("reference_current", "reference")),
                 "no reference_current at tt, ss_cold", id="no row"),
    pytest.param(replace_values(TT, "reference_current,tt,5.72x,uA,schematic\n"), "'5.72x' is not a number",
                 id="garbled number"),
    pytest.param(replace_values(TT, "reference_current,tt,nan,uA,schematic\n"), "'nan' is not a number", id="nan"),
    pytest.param(replace_values(TT, "reference_current,tt,,uA,schematic\n"), "'' is not a number", id="no value"),
    pytest.param(replace_values(TT, "reference_current,tt,5721,nA,schematic\n"), "at tt in 'nA', not uA",
                 id="unit"),
    pytest.param(replace_values(TT, "reference_current,tt,5.72,uA,\n"), "at tt names no netlist", id="no netlist"),
    pytest.param(edit_sizing(lambda corners: corners["ss_cold"]["currents"].pop("mirror_left")),
                 "sizing corner ss_cold currents: no mirror_left", id="no prediction"),
    pytest.param(edit_sizing(lambda corners: corners["ss_cold"]["currents"].update(mirror_left="3.8 uA")),
                 "mirror_left '3.8 uA' is not a number", id="prediction not a number"),
    pytest.param(edit_sizing(lambda corners: corners["ss_cold"]["currents"].update(mirror_left=0.0)),
                 "mirror_left 0 is not positive", id="prediction zero"),
    pytest.param(edit_sizing(lambda corners: corners["ss_cold"].pop("currents")), "sizing corner ss_cold: no currents",
                 id="no currents"),
    pytest.param(edit_sizing(lambda corners: corners.clear()), "sizing: no corners", id="no corners"),
    pytest.param(edit_sizing(lambda corners: corners.pop("tt")), "leave out tt", id="no tt"),
    pytest.param(edit_sizing(lambda corners: corners["tt"]["devices"].pop("MB1")), "sizing corner tt: no device MB1",
                 id="no MB1 at tt"),
    pytest.param(remove("tt"), "run at tt: no run folder", id="no tt folder"),
    pytest.param(remove("tt/oppoint.txt"), "run at tt: no oppoint.txt", id="no printed file"),
    pytest.param(remove("tt/run.log"), "run at tt: no run.log", id="no log"),
    pytest.param(edit_run(check.LOG, lambda text: text + "Error: no such vector @m.xdut.xbias.xmb1\n"),
                 "run at tt: ngspice Error: no such vector", id="ngspice error"),
    pytest.param(edit_run(check.PRINTED, lambda text: text.replace("end\n", "")), "no end line", id="cut short"),
    pytest.param(edit_run(check.PRINTED, lambda text: text.replace("node st 0.01", "node st 0.01 V")),
                 "unparsed line 'node st 0.01 V'", id="garbled line"),
    pytest.param(edit_run(check.PRINTED, lambda text: text.replace(f"device xdut.xmb1 id {PREDICTED['tt']!r}\n", "")),
                 "run at tt: device MB1 has no id", id="no MB1 id"),
    pytest.param(edit_run(check.PRINTED, lambda text: text.replace("bench temp 27.0", "bench temp -40.0")),
                 "bench temp -40 is not the sizing's 27", id="another corner"),
    pytest.param(edit_run(check.PRINTED, lambda text: text.replace(f"xmb1 id {PREDICTED['tt']!r}", "xmb1 id 0.0")),
                 "run at tt: MB1 current 0 is not positive", id="probe zero"),
]


@pytest.mark.parametrize("edit, message", ERRORS)
def test_what_cannot_be_read_is_an_error(tmp_path, edit, message):
    sizing = synthetic_sizing()
    values, folder = written(tmp_path)
    edit(sizing, values, folder)
    with pytest.raises(CheckError, match=message):
        reference.check_bias(sizing, values, folder)


# command line

def command(tmp_path, values, folder, sizing=None):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing or synthetic_sizing()))
    out = tmp_path / "check" / "bias.md"
    status = cli.main(["check", "bias", "--sizing", str(path), "--values", str(values), "--run", str(folder),
                       "--out", str(out)])
    return status, out


def test_the_command_writes_the_report_prints_each_miss_and_fails(tmp_path, capsys):
    values, folder = written(tmp_path, **at_ss_cold(1.08), probe=PREDICTED["tt"] / 1.015)
    status, out = command(tmp_path, values, folder)
    assert status == 1
    captured = capsys.readouterr()
    assert captured.err == "check bias: 2 of 3 comparisons beyond their bound\n"
    printed = captured.out.splitlines()
    assert printed == ["reference current at ss_cold: 4.079 uA, +8.00 % from the sizing's 3.777 uA, beyond 5 %",
                       "reference current at tt: 5.721 uA, +1.50 % from MB1's probe of 5.636 uA, beyond 1 %",
                       f"written {out} and {out.with_suffix('.json')}"]
    text = out.read_text().splitlines()
    assert text[0].startswith("<!-- generated by icepole check bias --sizing ")
    assert "| ss_cold | 4.079 | 3.777 | +8.00 % | beyond |" in text
    assert "| tt | 5.721 | 5.721 | +0.00 % |  |" in text
    assert "| tt | 5.721 | 5.636 | +1.50 % | beyond |" in text
    assert "The largest difference is +8.00 % at ss_cold, and 1 of 2 corners are beyond 5 %." in text
    listed = json.loads(out.with_suffix(".json").read_text())
    assert listed["beyond"] == {"sizing": 1, "MB1 probe": 1}
    assert listed["largest"]["corner"] == "ss_cold"
    assert listed["netlists"] == {"tt": "schematic", "ss_cold": "schematic"}


def test_the_command_prints_no_miss_when_all_agree(tmp_path, capsys):
    status, out = command(tmp_path, *written(tmp_path))
    assert status == 0
    assert capsys.readouterr().out == f"written {out} and {out.with_suffix('.json')}\n"


def test_the_command_fails_in_one_line(tmp_path, capsys):
    values, folder = written(tmp_path)
    values.write_text(values.read_text().replace(SS_COLD, ""))
    status, out = command(tmp_path, values, folder)
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("check bias: ") and "no reference_current at ss_cold" in error
    assert error.count("\n") == 1
    assert not out.exists() and not out.with_suffix(".json").exists()


@pytest.mark.parametrize("text, message", [(None, "no such sizing"), ('{"corners": {"tt": ', "unreadable")])
def test_a_missing_or_garbled_sizing_file_is_an_error(tmp_path, capsys, text, message):
    values, folder = written(tmp_path)
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "bias.md"
    assert cli.main(["check", "bias", "--sizing", str(path), "--values", str(values), "--run", str(folder),
                     "--out", str(out)]) == 1
    assert message in capsys.readouterr().err


# the benches in ngspice at tt

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed", pytrace=False)
    for path in ("cells/bias.spice", "cells/opamp.spice", "benches/bias.copies.spice"):
        if not (ROOT / path).is_file():
            pytest.fail(f"no {path}; icepole netlist writes it", pytrace=False)
    out = tmp_path_factory.mktemp("bias")
    run = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "bias", "oppoint", "--schematic", "--corner", "tt",
                          "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return reference.check_bias(check.read_sizing(SIZING), out / "spec" / "values.csv", out / "spec" / "oppoint",
                                corners=["tt"])


def test_the_bench_agrees_with_the_probe_and_the_sizing_at_tt(simulated):
    items, netlists = simulated
    print("\n" + "\n".join(f"{item.against}: bench {item.simulated * 1e6:.5g} uA, {item.compared * 1e6:.5g} uA, "
                           f"{item.difference * 100:+.3f} %" for item in items))
    assert netlists == {"tt": "schematic"}
    assert [(item.against, item.beyond) for item in items] == [("sizing", False), ("MB1 probe", False)]
