import concurrent.futures
import dataclasses
import importlib.util
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from icepole import circuit, cli, design, predict, record, size, spec
from icepole.circuit import NFET, PFET, Resistor, Size
from icepole.passives import Passives
from icepole.targets import SizeError
from icepole.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "opamp.limits.toml"
TARGETS = ROOT / "specs" / "opamp.targets.toml"
SIZING = ROOT / "design" / "opamp.sizing.json"
SPECS = ROOT / "tests" / "cases" / "specs"
CASES = ROOT / "tests" / "cases" / "size"
TABLES = Path(os.environ.get("ICEPOLE_TABLES", ROOT / "build" / "tables"))


def _case(name, path):
    loader = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


device_cases = _case("tables_cases", ROOT / "tests" / "cases" / "tables" / "write.py")
passive_cases = _case("passive_cases", ROOT / "tests" / "cases" / "passives" / "write.py")
target_cases = _case("target_cases", CASES / "write.py")


# full sizings, run side by side

def _environment():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(PYTHONPATH=str(ROOT / "src"), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return environment


def _run(command, folder):
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=_environment(), capture_output=True, text=True)
    return SimpleNamespace(code=result.returncode, stdout=result.stdout, stderr=result.stderr,
                           seconds=time.monotonic() - started, sizing=folder / "opamp.sizing.json",
                           report=folder / "report.md")


def _size_command(specification, folder):
    return [sys.executable, "-m", "icepole.cli", "size", str(specification), "--targets", str(TARGETS),
            "--tables", str(TABLES), "--out", str(folder / "opamp.sizing.json"),
            "--report", str(folder / "report.md")]


VARIANTS = ("heavy_load", "low_noise", "low_offset")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    root = tmp_path_factory.mktemp("sized")
    folders = {name: root / name for name in ("rebuild",) + VARIANTS + ("unreachable",)}

    # make would rebuild the device tables, which the other tests read, whenever a characterisation
    # source is newer than them, so they are held as they are and only the size rule runs
    commands = {"rebuild": ["make", "-s", "-o", "build/tables/manifest.json", "size",
                            f"SIZING={folders['rebuild'] / 'opamp.sizing.json'}",
                            f"SIZE_REPORT={folders['rebuild'] / 'report.md'}"]}
    for name in VARIANTS + ("unreachable",):
        commands[name] = _size_command(SPECS / f"{name}.toml", folders[name])

    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        futures = {name: pool.submit(_run, command, folders[name]) for name, command in commands.items()}
        runs = {name: future.result() for name, future in futures.items()}
    for name, run in runs.items():
        print(f"{name}: exit {run.code} in {run.seconds:.1f} s")
    return runs


def finished(run):
    assert run.code == 0, run.stderr
    assert run.report.is_file()
    return json.loads(run.sizing.read_text())


def fingerprint(sizing):
    cc = sizing["passives"]["cc"]
    figures = {"cc": (cc["w"], cc["l"], cc["count"])}
    figures.update({f"{name} w": device["w"] for name, device in sizing["devices"].items()})
    return figures


def differing(first, second):
    first, second = fingerprint(first), fingerprint(second)
    return [key for key in first if first[key] != second.get(key)]


def summary(stdout, heading):
    lines = [line for line in stdout.splitlines() if line.startswith(heading + ": ")]
    assert len(lines) == 1, stdout[-2000:]
    return lines[0][len(heading) + 2:].split(", ")


def test_make_rebuilds_the_committed_sizing(sized):
    run = sized["rebuild"]
    assert run.code == 0, run.stderr
    assert run.report.is_file()
    assert run.sizing.read_bytes() == SIZING.read_bytes()


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_sizes(sized, name):
    sizing = finished(sized[name])
    assert sizing["specification"] == str(SPECS / f"{name}.toml")


def test_variants_differ_from_the_committed_sizing_and_each_other(sized):
    committed = json.loads(SIZING.read_text())
    heavy, quiet = finished(sized["heavy_load"]), finished(sized["low_noise"])
    for label, first, second in (("heavy_load against committed", heavy, committed),
                                 ("low_noise against committed", quiet, committed),
                                 ("heavy_load against low_noise", heavy, quiet)):
        changed = differing(first, second)
        print(f"{label}: {', '.join(changed) or 'nothing'}")
        assert changed


def test_low_offset_meets_its_offset_row_or_names_why(sized):
    run = sized["low_offset"]
    sizing = finished(run)
    row = sizing["rows"]["offset_sigma"]
    print(f"low_offset offset_sigma: {row['status']}, worst {row.get('worst')} mV at {row.get('corner')}")
    assert row["max"] == 1.2
    assert row["status"] in ("met", "unmet")
    assert (row["status"] == "met") == (row["worst"] <= 1.2)
    unmet = [name for name, entry in sizing["rows"].items() if not entry["stretch"] and entry["status"] != "met"]
    report = run.report.read_text()
    for name in unmet:
        assert f"### {name}" in report, name


def test_low_noise_meets_its_noise_row_or_marks_it(sized):
    row = finished(sized["low_noise"])["rows"]["input_noise"]
    print(f"low_noise input_noise: {row['status']}, worst {row.get('worst')} nV/rtHz at {row.get('corner')}")
    assert row["max"] == 18.0
    assert row["status"] == "unmet" or row["worst"] <= 18.0


def test_unreachable_rows_are_marked_and_named(sized):
    run = sized["unreachable"]
    sizing = finished(run)

    noise = sizing["rows"]["input_noise"]
    values = noise["values"]
    assert (noise["max"], noise["status"]) == (5.0, "unmet")
    assert noise["worst"] == max(values.values())
    assert noise["corner"] == max(values, key=values.get)
    assert noise["margin"] < 0

    psrr = sizing["rows"]["psrr_plus"]
    assert (psrr["stretch"], psrr["status"]) == (False, "no prediction")
    assert list(psrr["values"]) == list(sizing["corners"])
    assert set(psrr["values"].values()) == {None}

    named = summary(run.stdout, "binding rows unmet or without a prediction")
    assert "input_noise (unmet)" in named
    assert "psrr_plus (no prediction)" in named


# faults that stop the sizer before it writes anything

def stopped(capsys, folder, specification, targets=TARGETS, sentinel=False):
    out, report = folder / "opamp.sizing.json", folder / "report.md"
    if sentinel:
        out.parent.mkdir()
        out.write_text("sentinel\n")
    code = cli.main(["size", str(specification), "--targets", str(targets), "--tables", str(TABLES),
                     "--out", str(out), "--report", str(report)])
    captured = capsys.readouterr()
    assert code == 1
    lines = captured.err.splitlines()
    assert len(lines) == 1 and captured.err == lines[0] + "\n"
    assert lines[0].startswith("size: ")
    assert not report.exists()
    assert not out.with_name(out.name + ".partial").exists()
    if sentinel:
        assert out.read_text() == "sentinel\n"
    else:
        assert not out.exists()
    return lines[0]


SPEC_FAULTS = {
    "garbled": "not TOML",
    "min_above_max": "spec row 'input_noise': min 25.000001 is above max 25",
    "no_unit": "spec row 'input_noise': no unit",
    "unknown_corner_temp": "corner 'tt_warm': no device tables at 85 C",
}

WINDOW = tomllib.loads(TARGETS.read_text())["loop"]["phase_margin"]
TARGET_FAULTS = {
    "garbled": "unreadable",
    "no_loop": "no [loop] section",
    "phase_margin_reversed": f"[loop] phase_margin {WINDOW[1]:g} is not below {WINDOW[0]:g}",
    "unknown_design_corner": f"design_corner 'tt_warm' is not a corner of {LOCKED}",
}


@pytest.mark.parametrize("sentinel", [False, True], ids=["no out", "sentinel"])
@pytest.mark.parametrize("name", SPEC_FAULTS)
def test_specification_fault_stops_with_one_line(capsys, tmp_path, name, sentinel):
    path = SPECS / f"{name}.toml"
    line = stopped(capsys, tmp_path / "out", path, sentinel=sentinel)
    assert line.startswith(f"size: {path}: ")
    assert SPEC_FAULTS[name] in line


@pytest.mark.parametrize("sentinel", [False, True], ids=["no out", "sentinel"])
@pytest.mark.parametrize("name", TARGET_FAULTS)
def test_targets_fault_stops_with_one_line(capsys, tmp_path, name, sentinel):
    path = target_cases.write(tmp_path, name)
    line = stopped(capsys, tmp_path / "out", LOCKED, targets=path, sentinel=sentinel)
    assert line.startswith(f"size: {path}: ")
    assert TARGET_FAULTS[name] in line


@pytest.mark.parametrize("sentinel", [False, True], ids=["no out", "sentinel"])
def test_missing_files_stop_with_one_line(capsys, tmp_path, sentinel):
    absent = tmp_path / "absent.toml"
    line = stopped(capsys, tmp_path / "specification", absent, sentinel=sentinel)
    assert line == f"size: {absent}: no such file"
    line = stopped(capsys, tmp_path / "targets", LOCKED, targets=absent, sentinel=sentinel)
    assert line == f"size: {absent}: no such file"


# relations of the rows to a prediction

def row(figure, statistic=None):
    bench, _, measure = figure.partition(".")
    return SimpleNamespace(bench=bench, measure=measure, statistic=statistic)


def prediction(gain_margin=12.5):
    margins = SimpleNamespace(dc_gain_db=91.25, unity_gain_frequency=13.5e6, phase_margin=61.75,
                              gain_margin=gain_margin)
    return SimpleNamespace(analysis=SimpleNamespace(margins=margins),
                           noise={1e5: (21.5e-9, {}), 1e3: (64.25e-9, {})},
                           op=SimpleNamespace(supply=412.5e-6, currents={"iref": 4.875e-6, "mirror_left": 5.25e-6}),
                           offset=1.125e-3, slew=8.75e6)


@pytest.mark.parametrize("figure, statistic, value", [
    ("loop.gain_db", None, 91.25),
    ("loop.ugf_mhz", None, 13.5),
    ("loop.pm_deg", None, 61.75),
    ("loop.gm_db", None, 12.5),
    ("noise.vn_100k_nv", None, 21.5),
    ("noise.vn_1k_nv", None, 64.25),
    ("supply.idd_ua", None, 412.5),
    ("offset.vos_mv", "sigma", 1.125),
    ("slew.slew_vus", None, 8.75),
    ("slew.slew_rise_vus", None, 8.75),
    ("slew.slew_fall_vus", None, 8.75),
    ("bias.iref_ua", None, 5.25),
])
def test_relation_in_the_row_unit(figure, statistic, value):
    assert predict.relation(row(figure, statistic), prediction()) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("figure, statistic", [
    ("psrr.psrr_pos_1k_db", None),
    ("cmrr.cmrr_db", None),
    ("$top.area_um2", None),
    ("offset.vos_mv", None),
    ("offset.vos_mv", "mean"),
    ("loop.gain_hz", None),
    ("noise.vn_100x_nv", None),
])
def test_relation_unknown_figure_is_none(figure, statistic):
    assert predict.relation(row(figure, statistic), prediction()) is None


@pytest.mark.parametrize("gain_margin", [math.inf, -math.inf, math.nan])
def test_relation_gain_margin_not_finite_is_none(gain_margin):
    assert predict.relation(row("loop.gm_db"), prediction(gain_margin)) is None


@pytest.mark.parametrize("measure, frequency", [
    ("vn_100k_nv", 1e5), ("vn_1k_nv", 1e3), ("vn_2meg_nv", 2e6), ("vn_10_nv", 10.0), ("vn_2.5k_nv", 2500.0),
    ("vn_100x_nv", None), ("vn_100k", None), ("vn_k_nv", None), ("noise_100k_nv", None),
])
def test_noise_frequency(measure, frequency):
    assert predict.noise_frequency(measure) == frequency


# the committed sizing

def committed():
    return json.loads(SIZING.read_text())


def test_committed_rows_carry_every_corner_and_their_worst():
    sizing = committed()
    locked = spec.read(LOCKED)
    corners = [corner.name for corner in locked.corners]
    assert list(sizing["corners"]) == corners
    assert list(sizing["rows"]) == [entry.name for entry in locked.rows]

    without = []
    for name, entry in sizing["rows"].items():
        values = entry["values"]
        assert list(values) == corners, name
        if entry["status"] == "no prediction":
            assert set(values.values()) == {None} and "worst" not in entry, name
            without.append(name)
            continue

        # hand worst, the smaller margin of the limits given
        sides = []
        if entry["min"] is not None:
            least = min(values, key=values.get)
            sides.append((values[least] - entry["min"], values[least], least))
        if entry["max"] is not None:
            greatest = max(values, key=values.get)
            sides.append((entry["max"] - values[greatest], values[greatest], greatest))
        margin, worst, corner = min(sides, key=lambda side: side[0])
        assert (entry["worst"], entry["corner"]) == (worst, corner), name
        assert entry["margin"] == pytest.approx(margin, abs=1e-3 * abs(worst)), name
        assert (margin >= 0) == (entry["margin"] >= 0) == (entry["status"] == "met"), name
    assert without == ["psrr_plus", "cmrr", "area"]


def test_committed_supply_is_the_sum_of_the_supply_devices():
    sizing = committed()
    for name, corner in sizing["corners"].items():
        drawn = (sum(corner["devices"][device]["id"] for device in circuit.SUPPLY)
                 + sum(corner["devices"][device]["isub"] for device in circuit.BODY_SUPPLY))
        assert corner["currents"]["supply"] == pytest.approx(drawn, rel=1e-3), name
        assert sizing["rows"]["supply_current"]["values"][name] == pytest.approx(
            corner["currents"]["supply"] * 1e6, rel=1e-3), name


# rounding and settling

def test_rounded_keeps_four_figures_through_nesting():
    given = {"a": [123456.789, {"b": 9.876543e-12, "c": (0.000123456, 7)}], "d": "text", "e": None, "f": True,
             "g": 42, "h": np.float32(2.7182817), "i": -1.000049}
    assert record.rounded(given) == {"a": [123500.0, {"b": 9.877e-12, "c": [0.0001235, 7]}], "d": "text",
                                   "e": None, "f": True, "g": 42, "h": 2.718, "i": -1.0}
    result = record.rounded(given)
    assert type(result["g"]) is int and type(result["f"]) is bool and type(result["a"][0]) is float


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, {"a": [1.0, math.nan]}, [{"b": math.inf}],
                                   np.float32("nan")])
def test_rounded_refuses_a_figure_that_is_not_finite(value):
    with pytest.raises(SizeError, match="not a finite number"):
        record.rounded(value)


BASE = design.Choices(iref=5e-6, tail=30e-6, cascode_ratio=4.0, output=80e-6, cc=3e-12, pair_l=2.0,
                    pair_area=600.0, sink_area=400.0, mirror_area=250.0, output_p_gm_id=8.0, output_n_gm_id=8.0,
                    vbn2=1.2, vbp2=2.1)


@pytest.mark.parametrize("field", ["tail", "cc", "mirror_area", "vbn2"])
def test_settled_just_past_and_just_inside(field):
    value = getattr(BASE, field)
    moved = dataclasses.replace(BASE, **{field: value * 1.0051})
    kept = dataclasses.replace(BASE, **{field: value * 1.0049})
    assert not size.settled(BASE, moved) and not size.settled(moved, BASE)
    assert size.settled(BASE, kept) and size.settled(kept, BASE)


def test_settled_gate_choice_left_to_the_designer_moves():
    free = dataclasses.replace(BASE, vbp2=None)
    assert not size.settled(BASE, free) and not size.settled(free, BASE)
    assert size.settled(free, dataclasses.replace(free))


# beta multiplier against a hand solution on the synthetic tables

# the synthetic tables' law, written out: square law from 0.2 V of overdrive, exponential below,
# threshold 0.4 V at ff and 0.5 V at tt falling 1 mV/K, body 0.2 V/V and 10 %/V of vds
GAIN = {NFET: 1e-4, PFET: 4e-5}
THRESHOLD = {"tt": 0.5, "ff": 0.4}

BIAS = {"MB1": Size(w=2.0, l=8.0), "MB2": Size(w=8.0, l=8.0, nf=4), "MB3": Size(w=1.17, l=2.0),
        "MB4": Size(w=1.17, l=2.0)}


def drain_current(name, threshold, vgs, vds, vsb=0.0):
    kind, device = circuit.DEVICES[name][0], BIAS[name]
    overdrive = vgs - threshold - 0.2 * vsb
    scale = GAIN[kind] * (1 + 0.1 * vds) / device.l * device.w
    if overdrive >= 0.2:
        return scale * overdrive ** 2
    return scale * 0.04 * math.exp((overdrive - 0.2) / 0.1)


def resistance(length, temp, width=1.41):
    sheet = 2000 * (1 + 1e-3 * (temp - 27)) * (1 + 0.05 / width)
    end = 50 + 0.1 * (temp - 27) + 10 * width
    return 2 * end + sheet * length / width


def hand(corner, length):
    vdd = corner.vdd
    threshold = THRESHOLD[corner.process] - 0.001 * (corner.temp - 27)
    rb = resistance(length, corner.temp)

    def legs(iref):
        vsg4 = brentq(lambda vsg: drain_current("MB4", threshold, vsg, vsg) - iref, 0.0, vdd, xtol=1e-12)
        vgs1 = brentq(lambda vgs: drain_current("MB1", threshold, vgs, vgs)
                      - drain_current("MB3", threshold, vsg4, vdd - vgs), 0.0, vdd, xtol=1e-12)
        drop = iref * rb
        pulled = drain_current("MB2", threshold, vgs1 - drop, vdd - vsg4 - drop, drop)
        return pulled - iref, vsg4, vgs1, drop

    iref = brentq(lambda current: legs(current)[0], 1e-6, 1.5e-4, xtol=1e-15, rtol=1e-12)
    _, vsg4, vgs1, drop = legs(iref)

    # every device in strong inversion and above the tables' least vds, where the solver does not clamp
    assert min(vsg4, vgs1, vgs1 - 1.2 * drop) - threshold >= 0.2
    assert min(vdd - vgs1, vdd - vsg4 - drop) >= circuit.VDS_RANGE[0]
    return iref


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    root = device_cases.write(tmp_path_factory.mktemp("synthetic"))
    manifest = json.loads((root / "manifest.json").read_text())
    passive_cases.write(root, manifest=False)
    manifest["passives"] = {"file": "passives.npz",
                            "corners": dict(zip(passive_cases.CORNERS, passive_cases.SECTIONS))}
    (root / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return Tables(root), Passives(root)


def corner(process, temp):
    return SimpleNamespace(name=f"{process}_{temp:g}", process=process, temp=temp, vdd=3.3, res="typ", cap="typ",
                           cload=5e-12, vcm=1.65)


def solved(synthetic, environment, length):
    tables, passives = synthetic
    sizes = SimpleNamespace(devices=dict(BIAS), rb=Resistor(width=1.41, length=length))
    return circuit.Solver(tables, passives, sizes, environment).beta_multiplier()


# the solver brackets iref between 0.01 and 200 uA at fixed widths, a span of ID/W that the synthetic
# tables carry only at ff and -40 C, and there only for W/L near 0.59 (pfet) and 0.25 (nfet)
def test_beta_multiplier_against_hand_and_its_resistor(synthetic):
    environment = corner("ff", -40.0)
    short, long = (solved(synthetic, environment, length)[0] for length in (4.0, 8.0))
    short_hand, long_hand = hand(environment, 4.0), hand(environment, 8.0)
    print(f"rb 4 um: {short * 1e6:.3f} uA, hand {short_hand * 1e6:.3f} uA; "
          f"rb 8 um: {long * 1e6:.3f} uA, hand {long_hand * 1e6:.3f} uA")
    assert short == pytest.approx(short_hand, rel=0.01)
    assert long == pytest.approx(long_hand, rel=0.01)

    # 2.52 rather than the 3.9 of 1/R^2: at the shorter resistor MB2 sits at 0.24 V of vds and MB1 at
    # 2.27 V, and with 10 %/V of vds that leaves MB2 about 3 times MB1 instead of 4
    expected = short_hand / long_hand
    assert 2.50 < expected < 2.55
    assert short / long == pytest.approx(expected, rel=0.01)


def test_beta_multiplier_at_tt_27(synthetic):
    environment = corner("tt", 27.0)
    assert solved(synthetic, environment, 4.0)[0] == pytest.approx(hand(environment, 4.0), rel=0.01)


# the pair in whole units of its ABBA over BAAB cell

@pytest.mark.parametrize("area, length", [(1290.0, 1.0), (600.0, 2.0), (40.0, 1.0), (3000.0, 0.5), (9.0, 1.0)])
def test_pair_fingers_are_whole_pattern_units(area, length):
    count, rows = design.pair_fingers(area, length, 5.0)
    assert rows % 2 == 0 and count % (2 * rows) == 0 and count > 0


def aspect(count, rows, length, finger=5.0):
    width = (2 * count // rows + 2 * design.PAIR_DUMMY_FINGERS) * (length + circuit.DIFFUSION)
    return width / ((rows + 2 * design.PAIR_DUMMY_ROWS) * (finger + design.PAIR_ROW_GAP))


# 1290 um2 at 1 um: 8 rows give 66 fingers of 1.29 um (85.1 um) over 10 rows of 7.705 um (77.1 um);
# 6 rows round to 264 fingers, 116.1 um over 61.6 um, and 10 rows to 260, 69.7 um over 92.5 um
def test_pair_rows_hand_value():
    assert design.pair_fingers(1290.0, 1.0, 5.0) == (256, 8)
    assert aspect(256, 8, 1.0) == pytest.approx(85.14 / 77.05, rel=1e-3)
    assert aspect(264, 6, 1.0) == pytest.approx(116.1 / 61.64, rel=1e-3)
    assert aspect(260, 10, 1.0) == pytest.approx(69.66 / 92.46, rel=1e-3)


def test_pair_rows_are_the_nearest_to_square():
    for area, length in ((1290.0, 1.0), (600.0, 2.0), (3000.0, 0.5)):
        count, rows = design.pair_fingers(area, length, 5.0)
        chosen = abs(math.log(aspect(count, rows, length)))
        for other in design.PAIR_ROWS:
            units = 2 * other
            fingers = max(1, round(area / (length * 5.0) / units)) * units
            assert chosen <= abs(math.log(aspect(fingers, other, length))) + 1e-12


def test_committed_pair_is_recorded_in_whole_units():
    sizing = json.loads(SIZING.read_text())
    pair, rows = sizing["devices"]["M1"], sizing["pair"]["rows"]
    assert pair["nf"] % (2 * rows) == 0
    assert pair["w"] == pair["nf"] * sizing["pair"]["finger"]
    assert sizing["devices"]["M2"] == {**pair, "drain": "x2", "gate": "inp"}


# bypass capacitors from the lines' costs

class Costed:
    def __init__(self, **costs):
        self.line_costs = {line: 0.0 for line in circuit.LINES} | costs


@pytest.mark.parametrize("first, second", [(0.51, 0.1), (0.1, 0.51)])
def test_a_line_just_over_its_cost_at_any_corner_gets_a_first_capacitor(first, second):
    found = size.bypass_step((), {"tt": Costed(vbp2=first), "ff_hot": Costed(vbp2=second)})
    assert found == (("vbp2", size.BYPASS_FIRST),)


def test_a_line_at_its_cost_gets_none():
    assert size.bypass_step((), {"tt": Costed(vbp2=size.LINE_COST, vbn2=-3.0)}) == ()


def test_a_capacitor_grows_with_the_cost_and_never_shrinks():
    # 0.54 deg over the aim of 0.3 grows 4 fingers by 1.8, to 7.2, so 8; 100 deg grows by no more than 2
    found = dict(size.bypass_step((("vbn1", 8), ("vbp2", 4)), {"tt": Costed(vbp2=0.54, vbn1=0.0)}))
    assert found == {"vbp2": 8, "vbn1": 8}
    found = dict(size.bypass_step((("vbp2", 5),), {"tt": Costed(vbp2=100.0)}))
    assert found == {"vbp2": 5 * size.BYPASS_GROWTH}
    found = dict(size.bypass_step((("vbp2", size.BYPASS_MOST),), {"tt": Costed(vbp2=100.0)}))
    assert found == {"vbp2": size.BYPASS_MOST}


def test_a_prediction_without_a_line_cost_fails():
    prediction = Costed()
    del prediction.line_costs["vnf"]
    with pytest.raises(SizeError, match="vnf"):
        size.bypass_step((), {"tt": Costed(), "ss_cold": prediction})


# unit fingers and finger-count ratios of the committed sizing

def test_every_device_but_the_pull_up_is_whole_unit_fingers():
    tables = Tables(TABLES)
    for name, entry in committed()["devices"].items():
        if name == "MS1":
            continue
        finger = tables.finger(entry["kind"])
        assert entry["w"] == pytest.approx(entry["nf"] * finger, abs=1e-6), name


def test_ratios_are_finger_counts_at_one_length():
    devices = committed()["devices"]
    assert devices["MB2"]["nf"] == circuit.K * devices["MB1"]["nf"]
    for copy, device in (("MB2", "MB1"), ("MNB3", "MB1"), ("MNB4", "MB1"), ("MNB1", "M3"), ("MOPR", "MOP"),
                         ("MONR", "MON"), ("MFPR", "MFP"), ("MFNR", "MFN"), ("MB3", "MB4"), ("MPB1", "MB4"),
                         ("MPB2", "MB4"), ("MPB5", "MB4"), ("MT", "MB4"), ("MFN1", "MFN"), ("MFP1", "MFP")):
        assert devices[copy]["l"] == devices[device]["l"], (copy, device)
    assert devices["MT"]["nf"] % 1 == 0 and devices["MFN1"]["nf"] == 2 * devices["MFN"]["nf"]


def test_every_bypass_device_is_a_kit_device_on_its_line():
    for name, entry in committed()["devices"].items():
        if name.startswith("MC"):
            kind, drain, gate, source, body = circuit.BYPASS[name]
            assert (entry["kind"], entry["gate"], entry["drain"], entry["source"], entry["body"]) == \
                (kind, gate, drain, source, body)
            assert gate in circuit.LINES and drain == source == body
