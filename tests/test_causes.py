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

from icepole import causes, characterise, check, circuit, handcheck, isolated, stability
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


# the double injection is the stability model's, which takes the loop as the loop bench does
def injected(network):
    return stability.loop_gain(network, FREQUENCIES, drive=causes.LOAD, output=causes.PIN)


def test_the_double_injection_gives_a_single_pole_loop_by_hand():
    loop = injected(single_pole(stability.Network(("0",))))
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
    loop = injected(single_pole(network))
    np.testing.assert_allclose(loop, expected(FREQUENCIES, conductance), rtol=1e-6)


def test_the_models_charge_block_stamps_the_charge_network():
    figures = {name: dict(DEVICE) for name in stability.FOLLOWER}
    terminals = stability.FOLLOWER["M10"]
    charged = causes.charge_network({"M10": DEVICE}, {"M10": terminals}, (), NO_PASSIVES)
    values = causes.alone_small_signal(figures)["M10"]
    assert (values["cgd"], values["cdg"]) == pytest.approx((5e-14 + 1.5e-14, 1e-14 + 1.5e-14))
    assert (values["cds"], values["csd"]) == pytest.approx((4e-14, 5e-15))
    assert values["cgg"] == pytest.approx(4e-13 + 2e-14 + 1.5e-14 + 1e-15)
    assert (values["cdb"], values["csb"]) == (3e-14, 3.2e-14)

    network = stability.Network(())
    network.charges("M10", *terminals, values)
    modelled, found = network.matrices()[1], charged.matrices()[1]
    for row in terminals:
        for column in terminals:
            assert modelled[network.index(row), network.index(column)] == pytest.approx(
                found[charged.index(row), charged.index(column)], rel=1e-12, abs=1e-28), (row, column)


def test_a_simulated_device_without_its_charge_matrix_is_an_error():
    figures = {name: dict(DEVICE) for name in stability.FOLLOWER}
    figures["M6"]["matrix"] = {key: value for key, value in MATRIX.items() if key != "ds"}
    with pytest.raises(CauseError, match="M6: no matrix ds"):
        causes.alone_small_signal(figures)
    del figures["M6"]["capbs"]
    with pytest.raises(CauseError, match="M6: no capbs"):
        causes.alone_small_signal(figures)
    del figures["M6"]
    with pytest.raises(CauseError, match="no figures of M6"):
        causes.alone_small_signal(figures)


# a MOS capacitor at a vds of 0, with a gm just below zero that the model would refuse
CAPACITOR = dict(DEVICE, gm=-1e-18, gmbs=0.0, gds=2e-3, gds_channel=2e-3, gds_terminal=2e-3)


def test_a_bypass_device_is_its_gate_charge_on_its_line():
    figures = {name: dict(DEVICE) for name in stability.FOLLOWER} | {"MCVBP2": CAPACITOR}
    values = causes.alone_small_signal(figures, ("MCVBP2",))["MCVBP2"]
    assert (values["gm"], values["gds"], values["gsub"], values["gmb"]) == (0.0, 0.0, 0.0, 0.0)
    assert values["cgg"] == pytest.approx(4e-13 + 2e-14 + 1.5e-14 + 1e-15)
    assert set(causes.alone_small_signal(figures)) == set(stability.FOLLOWER)

    # the model and the printed matrix charge the line alike, and its rail is ground in both
    terminals = causes.BYPASS["MCVBP2"]
    charged = causes.charge_network({"MCVBP2": CAPACITOR}, {"MCVBP2": terminals}, causes.WHOLE_GROUNDS, NO_PASSIVES)
    network = stability.Network(causes.WHOLE_GROUNDS)
    network.mos("MCVBP2", *terminals, values["gm"], values["gds"], values["gmb"], values["gsub"])
    network.charges("MCVBP2", *terminals, values)
    assert list(network.nodes) == ["vbp2"]
    line = charged.index("vbp2")
    G, C = charged.matrices()
    assert network.matrices()[1][0, 0] == pytest.approx(C[line, line], rel=1e-12)
    assert not G[line].any() and not G[:, line].any() and network.matrices()[0][0, 0] == 0.0
    assert np.count_nonzero(C[line]) == np.count_nonzero(C[:, line]) == 1


def test_a_bypass_device_without_its_figures_is_an_error():
    figures = {name: dict(DEVICE) for name in stability.FOLLOWER}
    with pytest.raises(CauseError, match="no figures of MCVBN1"):
        causes.alone_small_signal(figures, ("MCVBN1",))
    figures["MCVBN1"] = {key: value for key, value in CAPACITOR.items() if key != "cgbo"}
    with pytest.raises(CauseError, match="MCVBN1: no cgbo"):
        causes.alone_small_signal(figures, ("MCVBN1",))


def test_the_models_gsub_is_the_substrate_step_of_the_charge_network():
    # M10, whose body is not its source
    quiet = dict(DEVICE, matrix=dict.fromkeys(MATRIX, 0.0), cgso=0.0, cgdo=0.0, cgbo=0.0, capbd=0.0, capbs=0.0,
                 cgg=0.0, cgd=0.0, cdd=0.0, css=0.0)
    figures = {name: dict(quiet) for name in stability.FOLLOWER}
    terminals = stability.FOLLOWER["M10"]
    charged = causes.charge_network({"M10": quiet}, {"M10": terminals}, ("0", "vdd"), NO_PASSIVES, substrate=True)

    values = causes.alone_small_signal(figures)["M10"]
    assert values["gsub"] == pytest.approx(2e-6)
    assert values["gds"] == pytest.approx(4e-6 + 2e-6)
    network = stability.Network(("0", "vdd"))
    network.mos("M10", *terminals, values["gm"], values["gds"], values["gmb"], gsub=values["gsub"])

    nets = terminals[:3]
    modelled, found = network.matrices()[0], charged.matrices()[0]
    for row in nets:
        for column in nets:
            assert modelled[network.index(row), network.index(column)] == pytest.approx(
                found[charged.index(row), charged.index(column)], rel=1e-12, abs=0), (row, column)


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


def test_the_sizing_under_test_holds_bypass_devices(model):
    if not causes.bypassed(model):
        pytest.fail(f"{SIZING} holds no bypass device, so the loop steps are not tried with any", pytrace=False)


def test_the_passives_are_the_schematics(model):
    passives, rb = causes.schematic_passives(model, "tt")
    assert [passives[key] for key in ("cc1_bottom", "cc2_bottom", "cc1_coupling", "cc2_coupling")] == [0.0] * 4
    assert passives["cc1"] > 0 and rb == passives["rb"] > 0


def test_the_last_step_is_the_loop_bench(loop, simulated):
    bench = simulated[2]
    assert list(loop["phase_margin"]) == list(causes.STEPS)
    last = causes.STEPS[-1]
    assert loop["phase_margin"][last] == pytest.approx(bench["phase_margin"], abs=0.3)
    assert loop["unity_gain_frequency"][last] == pytest.approx(bench["unity_gain_frequency"], rel=0.01)
    assert loop["gain_margin"][last] == pytest.approx(bench["gain_margin"], abs=0.3)
    assert loop["dc_gain"][last] == pytest.approx(bench["dc_gain"], abs=0.1)


# the model of the simulated devices against their printed matrices stamped as they are, with the loop opened on
# the load's side of out as the loop bench opens it
def test_the_last_step_is_the_network_of_the_printed_matrices(model, loop, simulated):
    _, figures, _ = simulated
    passives, rb = causes.schematic_passives(model, "tt")
    terminals = {name: causes.WHOLE[name] for name in stability.FOLLOWER}
    terminals |= {name: causes.BYPASS[name] for name in causes.bypassed(model)}
    network = causes.charge_network(figures, terminals, causes.WHOLE_GROUNDS, passives, rb, substrate=True)
    printed = causes.network_margins(network, "tt")
    last = causes.STEPS[-1]
    assert loop["phase_margin"][last] == pytest.approx(printed.phase_margin, abs=0.05)
    assert loop["unity_gain_frequency"][last] == pytest.approx(printed.unity_gain_frequency / 1e6, rel=0.002)
    assert loop["gain_margin"][last] == pytest.approx(printed.gain_margin, abs=0.05)
    assert loop["dc_gain"][last] == pytest.approx(printed.dc_gain_db, abs=0.01)


def test_a_bypass_device_reaches_the_line_margins_only_through_its_line(model, sizing, simulated):
    _, figures, _ = simulated
    name = causes.bypassed(model)[0]
    line = circuit.BYPASS[name][2]
    bare = copy.deepcopy(sizing)
    for other in causes.bypassed(model):
        del bare["devices"][other]
    found = causes.line_margins(model, "tt", figures)
    without = causes.line_margins(Model(bare, TABLES), "tt", figures)
    assert found["held"] == pytest.approx(without["held"], abs=1e-9)
    assert abs(found[line] - without[line]) > 0.01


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


def write_values(build, bench, rows, corners=("tt",)):
    folder = handcheck.bench_folder(build, bench)
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, unit, value in rows:
        for corner in corners:
            where = f"{corner}, sigma of {handcheck.OFFSET_SAMPLES} samples" if name == "offset_sigma" else corner
            lines.append(f"{name},\"{where}\",{value},{unit},{handcheck.NETLIST}")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


CHAINED_ROWS = {"loop": [("phase_margin", "deg", 60), ("unity_gain_frequency", "MHz", 14), ("dc_gain", "dB", 110),
                         ("gain_margin", "dB", 18)],
                "supply": [("supply_current", "uA", 600)], "bias": [("reference_current", "uA", 20)],
                "offset": [("offset_sigma", "mV", 1.5)]}


def test_the_chains_read_only_the_benches_they_take(tmp_path):
    for bench, rows in CHAINED_ROWS.items():
        write_values(tmp_path, bench, rows)
    values = causes.bench_values(tmp_path, ["tt"])
    assert set(values) == set(causes.CHAINED)
    assert values["offset_sigma"] == {"tt": 1.5}


@pytest.mark.parametrize("bench", list(CHAINED_ROWS))
def test_a_chained_bench_without_values_is_an_error(tmp_path, bench):
    for other, rows in CHAINED_ROWS.items():
        if other != bench:
            write_values(tmp_path, other, rows)
    with pytest.raises(check.CheckError, match=f"opamp.sim.{bench}/spec/values.csv"):
        causes.bench_values(tmp_path, ["tt"])


def test_a_build_without_bench_values_fails_with_one_line(tmp_path, capsys):
    (tmp_path / "build").mkdir()
    args = argparse.Namespace(sizing=str(SIZING), tables=str(TABLES), build=str(tmp_path / "build"), jobs=1,
                              out=str(tmp_path / "check" / "causes.md"))
    assert causes.main(args) == 1
    error = capsys.readouterr().err
    assert error.startswith("check causes: ") and "values.csv: no such values file" in error
    assert len(error.splitlines()) == 1
    assert not (tmp_path / "check").exists()


def test_tables_without_the_substrate_current_stop_the_model(sizing, monkeypatch):
    model = Model(sizing, TABLES)
    monkeypatch.setattr(model.tables, "point", lambda *args, **kwargs: {"id_w": 1e-6, "gm_id": 10.0})
    with pytest.raises(ModelError, match="tt: .*hold no isub_id or gsub_gds, so they were made before"):
        model.operating_point("tt")
