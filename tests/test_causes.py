import argparse
import copy
import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from icepole import causes, characterise, check, handcheck, isolated, stability
from icepole.causes import CauseError
from icepole.model import Model, ModelError, sizes_of

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")
TABLES = ROOT / "build" / "tables"
NO_PASSIVES = dict.fromkeys(stability.PASSIVES, 0.0)


@pytest.fixture(scope="module")
def model(sizing):
    return Model(sizing, TABLES)


# the cause of a chain

def chain(values, bench):
    return causes.Chain("phase_margin", "tt", "deg", dict(zip(("sized", "first", "second", "third"), values)), bench)


def test_the_changes_are_those_of_each_step_and_the_residual():
    assert chain((60, 61, 64, 64.5), 65).changes() == pytest.approx(
        {"first": 1, "second": 3, "third": 0.5, causes.RESIDUAL: 0.5})


@pytest.mark.parametrize("values, bench, cause", [
    pytest.param((60, 61, 64, 64.5), 65, "second", id="most toward"),
    pytest.param((60, 63, 64, 64.5), 65, "first", id="other order"),
    pytest.param((70, 69, 66, 65.5), 65, "second", id="bench below"),
    pytest.param((70, 67, 66, 65.5), 65, "first", id="bench below, other order"),
    pytest.param((60, 61, 62, 62.5), 65, causes.RESIDUAL, id="residual"),
    pytest.param((60, 50, 52, 62), 62.5, "third", id="away"),
    pytest.param((60, 62, 64, 64), 64, "first", id="tie"),
])
def test_the_cause_is_the_step_that_moves_most_toward_the_bench(values, bench, cause):
    assert chain(values, bench).cause() == cause


# networks by hand

MATRIX = {"dd": 6e-14, "dg": -1e-14, "ds": -4e-14, "db": -1e-14, "gd": -5e-14, "gg": 4e-13, "gs": -3.3e-13,
          "gb": -2e-14, "sd": -5e-15, "sg": -2.8e-13, "ss": 3.9e-13, "sb": -1.05e-13, "bd": -5e-15, "bg": -1.1e-13,
          "bs": -2e-14, "bb": 1.35e-13}
DEVICE = {"gm": 6e-4, "gds": 4e-6, "gmbs": 1e-4, "gds_channel": 4e-6, "gds_terminal": 6e-6, "matrix": MATRIX,
          "cgso": 2e-14, "cgdo": 1.5e-14, "cgbo": 1e-15, "capbd": 3e-14, "capbs": 3.2e-14}


def test_a_device_stamps_its_charge_matrix_by_rows_of_charge():
    network = causes.charge_network({"MX": DEVICE}, {"MX": ("d", "g", "s", "b")}, ("0",), NO_PASSIVES)
    G, C = network.matrices()
    w = 2 * math.pi * 1e7
    admittance = G + 1j * w * C
    d, g, s, b = (network.index(net) for net in "dgsb")
    assert admittance[d, g] == pytest.approx(6e-4 + 1j * w * (-1e-14 - 1.5e-14))
    assert admittance[g, d] == pytest.approx(1j * w * (-5e-14 - 1.5e-14))
    assert admittance[d, b] == pytest.approx(1e-4 + 1j * w * (-1e-14 - 3e-14))
    assert admittance[s, g] == pytest.approx(-6e-4 + 1j * w * (-2.8e-13 - 2e-14))


def single_pole(network, gm=1e-3, resistance=1e5, capacitance=1e-12, load=2e-5):
    """a loop whose return ratio at out is gm / (1/R + g + s C), the load side loaded by g"""
    network.vccs(causes.PIN, "0", causes.LOAD, "0", gm)
    network.conductance(causes.PIN, "0", 1 / resistance)
    network.capacitance(causes.PIN, "0", capacitance)
    network.conductance(causes.LOAD, "0", load)
    return network


FREQUENCIES = np.array([1.0, 1e4, 1e5, 1e7, 1e9])


def expected(frequency, conductance, gm=1e-3, capacitance=1e-12):
    gain, pole = gm / conductance, conductance / capacitance
    return gain / (1 + 2j * math.pi * frequency / pole)


def test_middlebrook_gives_a_single_pole_loop_by_hand():
    loop = causes.middlebrook(single_pole(stability.Network(("0",))), FREQUENCIES)
    np.testing.assert_allclose(loop, expected(FREQUENCIES, 1e-5 + 2e-5), rtol=1e-6)


@pytest.mark.parametrize("substrate, conductance", [(False, 3e-5), (True, 3e-5 + 2e-6)])
def test_impact_ionization_flows_from_drain_to_body(substrate, conductance):
    # the source has no other path than a teraohm, so a current into it would hardly load out
    device = dict(DEVICE, gm=0.0, gds=0.0, gmbs=0.0, matrix=dict.fromkeys(MATRIX, 0.0), cgso=0.0, cgdo=0.0,
                  cgbo=0.0, capbd=0.0, capbs=0.0)
    network = causes.charge_network({"MX": device}, {"MX": ("out", "0", "s", "0")}, ("0",), NO_PASSIVES,
                                    substrate=substrate)
    network.conductance("s", "0", 1e-12)
    for node in ("x2", "y2"):
        network.conductance(node, "0", 1.0)
    loop = causes.middlebrook(single_pole(network), FREQUENCIES)
    np.testing.assert_allclose(loop, expected(FREQUENCIES, conductance), rtol=1e-6)


# the loop at tt against a fresh bench run

@pytest.fixture(scope="module")
def simulated(sizing, tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed", pytrace=False)
    out = tmp_path_factory.mktemp("benches")
    for bench in ("oppoint", "loop"):
        run = subprocess.run(["signoff", "sim", "signoff/opamp.toml", bench, "--schematic", "--corner", "tt", "-j",
                              "1", "--out", str(out / bench)], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert run.returncode == 0, run.stdout + run.stderr
    folder = out / "oppoint" / "spec" / "oppoint"
    run = check.read_run(folder, check.sizing_corner(sizing, "tt"))
    figures = isolated.run(sizing, folder, "tt", out / "isolated")
    bench = handcheck.read_values(out / "loop" / "spec" / "values.csv",
                                  {key: unit for key, unit, _, _ in causes.LOOP}, ["tt"])
    return run, figures, {key: values["tt"] for key, values in bench.items()}


@pytest.fixture(scope="module")
def loop(model, simulated):
    run, figures, _ = simulated
    return causes.loop_steps(model, "tt", run, figures)


def test_the_bias_lines_step_is_the_loop_bench(loop, simulated):
    bench = simulated[2]
    assert list(loop["phase_margin"]) == list(causes.STEPS)
    assert loop["phase_margin"]["bias lines"] == pytest.approx(bench["phase_margin"], abs=0.3)
    assert loop["unity_gain_frequency"]["bias lines"] == pytest.approx(bench["unity_gain_frequency"], rel=0.01)
    assert loop["gain_margin"]["bias lines"] == pytest.approx(bench["gain_margin"], abs=0.3)
    assert loop["dc_gain"]["bias lines"] == pytest.approx(bench["dc_gain"], abs=0.1)


def test_the_sized_step_gives_the_sizing_back(loop, sizing):
    causes.reproduced(sizing, "tt", loop)
    moved = copy.deepcopy(sizing)
    moved["corners"]["tt"]["loop"]["pm_deg"] += 1
    with pytest.raises(CauseError, match="sized phase_margin"):
        causes.reproduced(moved, "tt", loop)


@pytest.mark.parametrize("key, recorded_key", [(key, recorded) for key, _, _, recorded in causes.LOOP])
@pytest.mark.parametrize("factor, fails", [(0.98, False), (1.02, True), (-0.98, False), (-1.02, True)])
def test_the_sized_step_is_held_to_the_sizing_just_past_its_limit(sizing, key, recorded_key, factor, fails):
    moved = copy.deepcopy(sizing)
    recorded = moved["corners"]["tt"]["loop"][recorded_key]
    scale = recorded if key == "unity_gain_frequency" else 1.0
    values = {name: {"sized": moved["corners"]["tt"]["loop"][other]} for name, _, _, other in causes.LOOP}
    values[key]["sized"] = recorded + factor * causes.REPRODUCED[key] * scale
    if fails:
        with pytest.raises(CauseError, match=f"sized {key}"):
            causes.reproduced(moved, "tt", values)
    else:
        causes.reproduced(moved, "tt", values)


# mismatch

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
AVT = {(NFET, 1): (4e-3, 5e-3), (NFET, 2): (6e-3, 3e-3), (PFET, 1): (7e-3, 8e-3), (PFET, 2): (5e-3, 2e-3)}


def fake_mismatch(avt):
    def mismatch(folder, kind, library, seed):
        return {"l": np.array([0.5, 1.0]), "avt": np.array(avt[(kind, seed)]), "pairs": 40}
    return mismatch


def test_the_pooled_coefficients_are_root_mean_squares(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "models", lambda: "models.lib")
    monkeypatch.setattr(characterise, "mismatch", fake_mismatch(AVT))
    pooled = causes.pooled_mismatch(tmp_path, 2, seeds=(1, 2))
    assert pooled[NFET]["lengths"] == pytest.approx({0.5: math.sqrt((16 + 36) / 2) * 1e-3,
                                                     1.0: math.sqrt((25 + 9) / 2) * 1e-3})
    assert pooled[NFET]["avt"] == pytest.approx(math.sqrt((16 + 25 + 36 + 9) / 4) * 1e-3)
    assert pooled[PFET]["avt"] == pytest.approx(math.sqrt((49 + 64 + 25 + 4) / 4) * 1e-3)
    assert pooled[PFET]["pairs"] == 80


@pytest.mark.parametrize("bad", [math.nan, 0.0])
def test_a_coefficient_that_is_not_a_positive_number_is_an_error(monkeypatch, tmp_path, bad):
    monkeypatch.setattr(characterise, "models", lambda: "models.lib")
    monkeypatch.setattr(characterise, "mismatch", fake_mismatch({**AVT, (PFET, 2): (5e-3, bad)}))
    with pytest.raises(CauseError, match=f"mismatch runs of {PFET}"):
        causes.pooled_mismatch(tmp_path, 2, seeds=(1, 2))


# offset

POOLED = {NFET: {"avt": 4e-3}, PFET: {"avt": 6e-3}}


def sized_run(sizing):
    devices = sizing["corners"]["tt"]["devices"]
    return SimpleNamespace(devices={name: {"gm": devices[name]["gm"]} for name in causes.OFFSET_DEVICES.values()})


def test_the_offset_steps_by_hand(model, sizing):
    values = causes.offset_steps(model, "tt", sized_run(sizing), POOLED)
    assert values["sized"] == pytest.approx(sizing["corners"]["tt"]["offset_mv"], rel=1e-3)

    gm = {name: sizing["corners"]["tt"]["devices"][name]["gm"] for name in ("M2", "M4", "M8")}
    area = {name: sizing["devices"][name]["w"] * sizing["devices"][name]["l"] for name in gm}
    avt = {"M2": 6e-3, "M4": 4e-3, "M8": 6e-3}
    variance = sum((gm[name] / gm["M2"]) ** 2 * avt[name] ** 2 / area[name] for name in gm)
    assert values["mismatch coefficient"] == pytest.approx(math.sqrt(variance) * 1e3)
    assert values["operating point"] == pytest.approx(values["mismatch coefficient"])

    doubled = {kind: {"avt": 2 * entry["avt"]} for kind, entry in POOLED.items()}
    assert causes.offset_steps(model, "tt", sized_run(sizing), doubled)["mismatch coefficient"] == \
        pytest.approx(2 * values["mismatch coefficient"])


@pytest.mark.parametrize("factor, fails", [(1.0009, False), (0.9991, False), (1.0011, True), (0.9989, True),
                                           (1.01, True)])
def test_the_sized_offset_is_held_to_the_sizing(model, sizing, factor, fails):
    sized = causes.offset_steps(model, "tt", sized_run(sizing), POOLED)["sized"]
    moved = copy.deepcopy(sizing)
    moved["corners"]["tt"]["offset_mv"] = sized / factor
    if fails:
        with pytest.raises(CauseError, match="sized offset sigma"):
            causes.offset_steps(Model(moved, TABLES), "tt", sized_run(moved), POOLED)
    else:
        causes.offset_steps(Model(moved, TABLES), "tt", sized_run(moved), POOLED)


# inputs that cannot be read

def test_a_sizing_without_a_device_is_an_error(sizing):
    broken = copy.deepcopy(sizing)
    del broken["devices"]["M7"]
    with pytest.raises(ModelError, match="no device M7"):
        sizes_of(broken)


def test_a_fraction_of_a_finger_is_an_error(sizing):
    broken = copy.deepcopy(sizing)
    broken["devices"]["M7"]["nf"] = 2.5
    with pytest.raises(ModelError, match="nf 2.5 is not a whole number"):
        sizes_of(broken)


def test_a_fraction_of_a_capacitor_is_an_error(sizing):
    broken = copy.deepcopy(sizing)
    broken["passives"]["cc"]["count"] = 2.5
    with pytest.raises(ModelError, match="count 2.5 is not a whole number"):
        sizes_of(broken)


def test_a_node_missing_from_the_run_is_an_error(model, sizing):
    nodes = dict(sizing["corners"]["tt"]["nodes"])
    del nodes["gp"]
    with pytest.raises(ModelError, match="tt: no voltage of gp"):
        model.at_nodes("tt", nodes)


def test_a_build_without_bench_values_fails_with_one_line(tmp_path, capsys):
    (tmp_path / "build").mkdir()
    args = argparse.Namespace(sizing=str(SIZING), tables=str(TABLES), build=str(tmp_path / "build"), jobs=1,
                              out=str(tmp_path / "check" / "causes.md"))
    assert causes.main(args) == 1
    error = capsys.readouterr().err
    assert error.startswith("check causes: ") and "values.csv: no such values file" in error
    assert len(error.splitlines()) == 1
    assert not (tmp_path / "check").exists()
