import copy
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from icepole import check, circuit, cli, crosscheck
from icepole.check import CheckError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "oppoint.sp"
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")

PAIR = ("M1", "M2")
BIAS = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3", "MPB1", "MNB1", "MPB2", "MNB2", "MNB3", "MPB3", "MNB4",
        "MOPR", "MFPR", "MPB5", "MFNR", "MONR")
PATHS = {name: ("xpair." if name in PAIR else "xbias." if name in BIAS else "") + "x" + name.lower()
         for name in circuit.DEVICES}
CORNERS = {"tt": 27.0, "ss_cold": -40.0}
NODES = ("vdd", "vss", "inp", "inn", "out", "vbp", "vbn", "rb", "vbn1", "vbn2", "vbp2", "vpf", "vnf", "pa", "nb", "t",
         "x1", "x2", "y1", "y2", "gp1", "gn1", "gp", "gn", "st")
LOG = "Note: Simulation executed from .control section\n"


# synthetic sizing and runs

def synthetic_sizing():
    corners = {}
    for index, (corner, temp) in enumerate(CORNERS.items()):
        voltages = {name: round(0.05 + 0.1 * step + 0.01 * index, 6) for step, name in enumerate(NODES)}
        voltages.update(vdd=3.3, vss=0.0, vbn=0.87, st=0.01)
        devices = {}
        for step, name in enumerate(circuit.DEVICES):
            vds = round(0.5 + 0.01 * step, 6)
            devices[name] = {"id": 1e-5 * (step + 1) * (1 + index), "gm": 1e-4, "gds": 1e-6, "vgs": 1.0,
                             "vds": vds, "vsb": 0.0, "vdsat": 0.2, "headroom": round(vds - 0.2, 6)}
        devices["MS1"]["id"] = devices["MS3"]["id"] = 1.6e-6
        devices["MS2"].update(id=1e-16, vgs=-0.86)
        corners[corner] = {"process": corner.split("_")[0], "temp": temp, "vdd": 3.3, "vcm": 1.65, "cload": 5e-12,
                           "nodes": voltages, "devices": devices,
                           "currents": {"supply": sum(devices[name]["id"] for name in circuit.SUPPLY)}}
    return {"generator": "tests", "corners": corners}


def simulated_as_predicted(sizing):
    runs = {}
    for corner, entry in sizing["corners"].items():
        devices = {name: {"id": record["id"], "isub": 0.0, "gm": record["gm"], "gds": record["gds"],
                          "vgs": record["vgs"], "vds": record["vds"], "vbs": 0.0, "vdsat": record["vdsat"],
                          "vth": 0.9}
                   for name, record in entry["devices"].items()}
        runs[corner] = {"bench": {"vcm": entry["vcm"], "cload": entry["cload"], "temp": entry["temp"]},
                        "source": entry["currents"]["supply"], "nodes": dict(entry["nodes"]), "devices": devices}
    return runs


def text_of(run):
    lines = [f"bench {key} {value!r}" for key, value in run["bench"].items()]
    lines.append(f"source vdd {run['source']!r}")
    lines += [f"node {name} {value!r}" for name, value in run["nodes"].items()]
    lines += [f"device {PATHS[name]} {figure} {value!r}" for name, figures in run["devices"].items()
              for figure, value in figures.items()]
    return "\n".join(lines + ["end"]) + "\n"


def write_runs(folder, runs):
    for corner, run in runs.items():
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / check.PRINTED).write_text(text_of(run))
        (folder / corner / check.LOG).write_text(LOG)
    return folder


def judged(tmp_path, sizing, runs):
    return check.check(sizing, write_runs(tmp_path / "runs", runs))[0]


def beyond(items):
    return {(item.corner, item.rule, item.name) for item in items if item.beyond}


def found(items, corner, rule, name):
    [item] = [item for item in items if (item.corner, item.rule, item.name) == (corner, rule, name)]
    return item


def test_a_run_as_predicted_has_no_difference(tmp_path):
    sizing = synthetic_sizing()
    items = judged(tmp_path, sizing, simulated_as_predicted(sizing))
    assert beyond(items) == set()
    assert check.counts(items) == {rule: 0 for rule in check.RULES}
    per_corner = (len(NODES) - 1 + len(circuit.DEVICES) - len(circuit.OFF) + 2 * len(circuit.SATURATED) + 2)
    assert len(items) == len(CORNERS) * per_corner


# bounds, each just inside and just past

def node(name, delta):
    def edit(run):
        run["nodes"][name] += delta
    return edit


def figure(name, key, change):
    def edit(run):
        run["devices"][name][key] = change(run["devices"][name])
    return edit


def ms1_share(factor):
    return figure("MS2", "id", lambda device: factor * check.LEAK_SHARE * 1.6e-6)


def gate_of_ms2(offset):
    def edit(run):
        run["nodes"]["st"] = run["nodes"]["vbn"] + run["devices"]["MS2"]["vth"] + offset
    return edit


BOUNDS = [
    pytest.param(node("x2", 0.0199), set(), id="node inside"),
    pytest.param(node("x2", 0.0201), {("node", "x2")}, id="node past"),
    pytest.param(node("x2", -0.0201), {("node", "x2")}, id="node past below"),
    pytest.param(figure("M5", "vds", lambda d: d["vds"] + 0.0199), set(), id="margin inside"),
    pytest.param(figure("M5", "vds", lambda d: d["vds"] + 0.0201), {("margin", "M5")}, id="margin past"),
    pytest.param(figure("M5", "vdsat", lambda d: d["vdsat"] + 0.0201), {("margin", "M5")}, id="margin past below"),
    pytest.param(figure("M3", "id", lambda d: d["id"] * 1.0499), set(), id="current inside"),
    pytest.param(figure("M3", "id", lambda d: d["id"] * 1.0501), {("current", "M3")}, id="current past"),
    pytest.param(figure("M3", "id", lambda d: d["id"] * 0.9501), set(), id="current inside below"),
    pytest.param(figure("M3", "id", lambda d: d["id"] * 0.9499), {("current", "M3")}, id="current past below"),
    pytest.param(figure("M3", "isub", lambda d: d["id"] * 0.0501), {("current", "M3")}, id="isub counts"),
    pytest.param(figure("M6", "vds", lambda d: d["vdsat"] + 1e-4), {("margin", "M6")}, id="margin above zero"),
    pytest.param(figure("M6", "vds", lambda d: d["vdsat"] - 1e-4), {("margin", "M6"), ("below zero", "M6")},
                 id="margin below zero"),
    pytest.param(figure("MS1", "id", lambda d: d["id"] * 1.0499), set(), id="MS1 inside"),
    pytest.param(figure("MS1", "id", lambda d: d["id"] * 1.0501), {("MS1 current", "MS1")}, id="MS1 past"),
    pytest.param(figure("MS1", "id", lambda d: d["id"] * 0.9499), {("MS1 current", "MS1")}, id="MS1 past below"),
    pytest.param(ms1_share(0.999), set(), id="MS2 leak inside"),
    pytest.param(ms1_share(1.001), {("MS2 leak", "MS2")}, id="MS2 leak past"),
    pytest.param(ms1_share(-1.001), {("MS2 leak", "MS2")}, id="MS2 leak past, reversed"),
    pytest.param(gate_of_ms2(-0.001), set(), id="MS3 holds"),
    pytest.param(gate_of_ms2(0.001), {("MS3 hold", "MS3")}, id="MS3 lets go"),
]


@pytest.mark.parametrize("edit, expected", BOUNDS)
def test_each_bound_just_inside_and_just_past(tmp_path, edit, expected):
    sizing = synthetic_sizing()
    runs = simulated_as_predicted(sizing)
    edit(runs["ss_cold"])
    items = judged(tmp_path, sizing, runs)
    assert beyond(items) == {("ss_cold", rule, name) for rule, name in expected}


def test_the_leak_bound_is_a_share_of_the_corners_own_ms1():
    sizing = synthetic_sizing()
    sizing["corners"]["ss_cold"]["devices"]["MS1"]["id"] = 3.2e-6
    corner = check.sizing_corner(sizing, "ss_cold")
    assert found(check.compare(corner, run_of(sizing, "ss_cold")), "ss_cold", "MS2 leak", "MS2").bound == \
        pytest.approx(check.LEAK_SHARE * 3.2e-6)


def run_of(sizing, corner, edit=None):
    run = simulated_as_predicted(sizing)[corner]
    if edit:
        edit(run)
    return check.Run(corner, run["bench"], run["source"], run["nodes"], run["devices"])


# the largest, the tightest, in both orders

@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_the_largest_difference_comes_first_in_either_order(tmp_path, first, second):
    sizing = synthetic_sizing()
    runs = simulated_as_predicted(sizing)
    node("x2", first)(runs["tt"])
    node("x1", second)(runs["ss_cold"])
    items = judged(tmp_path, sizing, runs)
    top = check.largest(items)
    expected = [("tt", "x2"), ("ss_cold", "x1")]
    if second > first:
        expected.reverse()
    assert [(item.corner, item.name) for item in top] == expected
    assert [(item.corner, item.name) for item in check.largest(items[::-1])] == expected


@pytest.mark.parametrize("order", [1, -1])
def test_differences_of_other_units_rank_by_their_bounds(order):
    sizing = synthetic_sizing()
    corner = check.sizing_corner(sizing, "tt")

    # a current 6 % off (1.2 bounds) against a node 30 mV off (1.5 bounds)
    def edit(run):
        figure("M4", "id", lambda d: d["id"] * 1.06)(run)
        node("gp", 0.03)(run)

    items = check.compare(corner, run_of(sizing, "tt", edit))[::order]
    assert [(item.rule, item.name) for item in check.largest(items)] == [("node", "gp"), ("current", "M4")]


def test_only_ten_are_named():
    sizing = synthetic_sizing()
    corner = check.sizing_corner(sizing, "tt")

    def edit(run):
        for step, name in enumerate(NODES[5:17]):
            node(name, 0.03 + 0.001 * step)(run)

    items = check.compare(corner, run_of(sizing, "tt", edit))
    top = check.largest(items)
    assert len(top) == check.LARGEST == 10
    assert [item.name for item in top] == list(NODES[16:6:-1])


@pytest.mark.parametrize("margins", [{"M5": 0.05, "M7": 0.03}, {"M7": 0.03, "M5": 0.05}])
def test_the_tightest_margin_follows_the_value(margins):
    assert check.tightest(margins) == ("M7", 0.03)


@pytest.mark.parametrize("names", [("M7", "M10"), ("M10", "M7")])
def test_the_corner_table_names_the_tightest_device(names):
    sizing = synthetic_sizing()
    corner = check.sizing_corner(sizing, "tt")

    def edit(run):
        for margin, name in zip((0.04, 0.06), names):
            run["devices"][name]["vds"] = run["devices"][name]["vdsat"] + margin

    summary = check.corner_summary(corner, run_of(sizing, "tt", edit))
    assert summary["tightest"]["simulated"] == [names[0], pytest.approx(0.04)]
    assert summary["tightest"]["predicted"] == ["MB2", pytest.approx(0.31)]


def test_the_corner_table_sums_the_supply_devices():
    sizing = synthetic_sizing()
    corner = check.sizing_corner(sizing, "tt")
    summary = check.corner_summary(corner, run_of(sizing, "tt", figure("MB3", "isub", lambda d: 1e-6)))
    assert summary["supply"]["simulated"] == pytest.approx(corner.supply + 1e-6)
    assert summary["supply"]["predicted"] == corner.supply
    assert summary["mb1"] == {"simulated": pytest.approx(1e-5), "predicted": 1e-5}


# what cannot be read is an error

def spoil(pattern, replacement, corner="ss_cold"):
    def edit(folder):
        path = folder / corner / check.PRINTED
        text, count = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
        assert count, pattern
        path.write_text(text)
    return edit


def remove(name, corner="ss_cold"):
    def edit(folder):
        target = folder / corner / name
        shutil.rmtree(target) if target.is_dir() else target.unlink()
    return edit


def log(text):
    def edit(folder):
        (folder / "ss_cold" / check.LOG).write_text(LOG + text)
    return edit


RUN_ERRORS = [
    pytest.param(remove(""), "run at ss_cold: no run folder", id="corner"),
    pytest.param(remove(check.PRINTED), "run at ss_cold: no oppoint.txt", id="no printed file"),
    pytest.param(remove(check.LOG), "run at ss_cold: no run.log", id="no log"),
    pytest.param(log("Error: no such vector @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]\n"),
                 "run at ss_cold: ngspice Error: no such vector", id="ngspice error"),
    pytest.param(spoil(r"^device xbias\.xms3 .*\n", ""), "run at ss_cold: no device MS3", id="device"),
    pytest.param(spoil(r"^device xm5 vdsat .*\n", ""), "run at ss_cold: device M5 has no vdsat", id="figure"),
    pytest.param(spoil(r"^node gp .*\n", ""), "run at ss_cold: no node gp", id="node"),
    pytest.param(spoil(r"^source vdd .*\n", ""), "run at ss_cold: no source vdd", id="source"),
    pytest.param(spoil(r"^bench temp .*\n", ""), "run at ss_cold: no bench temp", id="bench"),
    pytest.param(spoil(r"^end\n", "node zz 1.0\nend\n"), "node zz is not a node of the sizing", id="extra node"),
    pytest.param(spoil(r"^end\n", "device xbias.xmq id 1e-06\nend\n"), "line \\d+: xbias.xmq is not a device",
                 id="extra device"),
    pytest.param(spoil(r"^(device xm3 id) .*$", r"\1 1.2e-05x"), "M3 id: '1.2e-05x' is not a number",
                 id="garbled number"),
    pytest.param(spoil(r"^(device xm3 gm) .*$", r"\1 nan"), "M3 gm: 'nan' is not a number", id="nan"),
    pytest.param(spoil(r"^(node x2) .*$", r"\1"), "unparsed line 'node x2'", id="no value"),
    pytest.param(spoil(r"^(device xm4 gds) (.*)$", r"device xm4 gds: \2"), "unparsed line 'device xm4 gds:",
                 id="garbled line"),
    pytest.param(spoil(r"^(device xm4 vth .*)$", r"\1\n\1"), "M4 vth printed twice", id="twice"),
    pytest.param(spoil(r"^end\n", ""), "no end line, the run was cut short", id="cut short"),
    pytest.param(spoil(r"\A(.|\n)*\Z", ""), "no end line, the run was cut short", id="empty"),
    pytest.param(spoil(r"^end\n", "end\nnode x2 1.0\n"), "after the end line", id="after the end"),
    pytest.param(spoil(r"^bench temp .*$", "bench temp 27.0"), "bench temp 27 is not the sizing's -40",
                 id="another corner"),
]


@pytest.mark.parametrize("edit, message", RUN_ERRORS)
def test_a_run_that_cannot_be_read_is_an_error(tmp_path, edit, message):
    sizing = synthetic_sizing()
    folder = write_runs(tmp_path / "runs", simulated_as_predicted(sizing))
    edit(folder)
    with pytest.raises(CheckError, match=message):
        check.check(sizing, folder)


def sizing_without(edit):
    sizing = synthetic_sizing()
    edit(sizing)
    return sizing


SIZING_ERRORS = [
    pytest.param(lambda s: s["corners"]["ss_cold"]["devices"].pop("M5"), "sizing corner ss_cold: no device M5",
                 id="device"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["nodes"].pop("gp"), "node gp is not a node of the sizing",
                 id="node"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["nodes"].pop("st"), "sizing corner ss_cold nodes: no st",
                 id="start-up node"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["devices"]["M5"].pop("headroom"),
                 "sizing corner ss_cold device M5: no headroom", id="headroom"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["devices"]["M5"].update(id="70 uA"),
                 "sizing corner ss_cold device M5: id '70 uA' is not a number", id="not a number"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["devices"]["M5"].update(id=0.0),
                 "device M5: id 0 is not positive", id="zero current"),
    pytest.param(lambda s: s["corners"]["ss_cold"]["devices"].update(MX=s["corners"]["ss_cold"]["devices"]["M5"]),
                 "sizing corner ss_cold: MX is not a device of opamp", id="unknown device"),
    pytest.param(lambda s: s["corners"]["ss_cold"].pop("currents"), "sizing corner ss_cold: no currents",
                 id="currents"),
    pytest.param(lambda s: s["corners"]["ss_cold"].pop("temp"), "sizing corner ss_cold: no temp", id="temp"),
    pytest.param(lambda s: s.pop("corners"), "sizing: no corners", id="corners"),
]


@pytest.mark.parametrize("edit, message", SIZING_ERRORS)
def test_what_the_sizing_lacks_is_an_error(tmp_path, edit, message):
    folder = write_runs(tmp_path / "runs", simulated_as_predicted(synthetic_sizing()))
    with pytest.raises(CheckError, match=message):
        check.check(sizing_without(edit), folder)


def test_a_missing_or_garbled_sizing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no such sizing"):
        check.read_sizing(tmp_path / "opamp.sizing.json")
    (tmp_path / "cut.json").write_text('{"corners": {"tt": ')
    with pytest.raises(CheckError, match="cut.json: unreadable"):
        check.read_sizing(tmp_path / "cut.json")


# command line

def test_the_command_writes_the_report_and_the_list(tmp_path, capsys):
    sizing = synthetic_sizing()
    runs = simulated_as_predicted(sizing)
    node("vbp2", 0.05)(runs["ss_cold"])
    folder = write_runs(tmp_path / "runs", runs)
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    out = tmp_path / "check" / "oppoint.md"

    assert cli.main(["check", "oppoint", "--sizing", str(tmp_path / "sizing.json"), "--run", str(folder),
                     "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "node 1," in printed.splitlines()[0]
    assert "ss_cold" in printed and "vbp2" in printed
    text = out.read_text().splitlines()
    assert text[0].startswith("<!-- generated by icepole check oppoint")
    predicted = sizing["corners"]["ss_cold"]["nodes"]["vbp2"]
    assert f"| vbp2 | {predicted:.4f} V | {predicted + 0.05:.4f} V | +50.0 mV | beyond |" in text
    listed = json.loads(out.with_suffix(".json").read_text())
    assert listed["counts"]["node"] == 1
    assert [(item["corner"], item["name"]) for item in listed["largest"]] == [("ss_cold", "vbp2")]
    assert listed["simulated"]["ss_cold"]["nodes"]["vbp2"] == pytest.approx(predicted + 0.05)


def test_the_command_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "sizing.json").write_text(json.dumps(synthetic_sizing()))
    out = tmp_path / "check" / "oppoint.md"
    assert cli.main(["check", "oppoint", "--sizing", str(tmp_path / "sizing.json"), "--run",
                     str(tmp_path / "none"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("check oppoint: run at tt: no run folder") and error.count("\n") == 1
    assert not out.exists()


# the bench

def deck_devices():
    pattern = re.compile(r"^foreach name (.+)\n\s+foreach figure (.+)\n\s+let value = "
                         r"@m\.xdut\.\{\$name\}\.msky130_fd_pr__(\w+)\[\{\$figure\}\]", re.MULTILINE)
    devices, figures = {}, set()
    for names, shown, kind in pattern.findall(DECK.read_text()):
        figures.add(tuple(shown.split()))
        for name in names.split():
            assert name not in devices, name
            devices[name] = kind
    return devices, figures


def deck_nodes():
    text = DECK.read_text()
    named = re.findall(r'^echo "node (\w+) \$&v\(\w+\)"', text, re.MULTILINE)
    for names in re.findall(r"^foreach name (.+)\n\s+let value = v\(xdut(?:\.xbias)?\.\$name\)", text, re.MULTILINE):
        named += names.split()
    return named


def test_the_bench_prints_every_device_of_opamp():
    devices, figures = deck_devices()
    assert devices == {PATHS[name]: kind for name, (kind, *_) in circuit.DEVICES.items()}
    assert figures == {check.FIGURES}


def test_the_bench_prints_every_node_of_the_sizing():
    sizing = check.read_sizing(SIZING)
    named = deck_nodes()
    assert len(named) == len(set(named))
    for corner in sizing["corners"].values():
        assert set(named) == set(corner["nodes"])
    assert set(named) == set(NODES)


def test_the_bench_opens_with_a_title():
    assert DECK.read_text().startswith("* ")


# the bench in ngspice, with the input device alone and the currents against the bench's source

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed", pytrace=False)
    for cell in ("opamp", "bias"):
        if not (ROOT / "cells" / f"{cell}.spice").is_file():
            pytest.fail(f"no cells/{cell}.spice; icepole netlist writes it", pytrace=False)
    out = tmp_path_factory.mktemp("oppoint")
    run = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "oppoint", "--schematic", "--corner", "tt,ss_cold",
                          "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    sizing = check.read_sizing(SIZING)
    return sizing, {corner: check.read_run(out / "spec" / "oppoint", check.sizing_corner(sizing, corner))
                    for corner in ("tt", "ss_cold")}


def test_the_input_device_alone_gives_the_same_current_and_gm(simulated, tmp_path):
    sizing, runs = simulated
    run = runs["tt"]
    kind, drain, gate, source, body = circuit.DEVICES["M2"]
    vgs, vds, vsb = circuit.magnitudes(kind, *(run.nodes[name] for name in (drain, gate, source, body)))

    # the second simulation gives the drain's terminal current, channel and isub, so it is held against the
    # bench's terminal current and not the model's channel id
    alone = copy.deepcopy(sizing)
    printed = run.devices["M2"]
    alone["corners"]["tt"]["devices"]["M2"] = {"id": run.current("M2"), "gm": printed["gm"], "vgs": vgs,
                                               "vds": vds, "vsb": vsb}
    rows = crosscheck.compare(alone, "M2", "tt", crosscheck.simulate(alone, "M2", "tt", tmp_path / "M2"),
                              tolerance=0.01)
    print("\n" + "\n".join(crosscheck.lines(rows)))
    assert crosscheck.verdict(rows), "\n".join(crosscheck.lines(rows))


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_printed_currents_make_up_the_supply_source(simulated, corner):
    run = simulated[1][corner]
    channels = sum(run.devices[name]["id"] for name, terminals in circuit.DEVICES.items() if terminals[3] == "vdd")
    substrate = sum(run.devices[name]["isub"] for name, terminals in circuit.DEVICES.items()
                    if terminals[4] == "vdd")
    assert (channels + substrate) / run.source == pytest.approx(1, abs=1e-4)

    # at ss_cold the substrate current of impact ionization is what closes the sum
    if corner == "ss_cold":
        assert abs(channels / run.source - 1) > 10 * abs((channels + substrate) / run.source - 1)
