import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from icepole import characterise, check, circuit, isolated, raw, stability
from icepole.isolated import IsolatedError
from icepole.schema import KINDS

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")
CELLS = ("opamp", "bias", "pair")
CORNERS = ("tt", "ss_cold")
CARRYING = 1e-6
SWEEP = 0.02
STEP = 0.002


# synthetic output

def printed_of():
    return {name: {figure: (index + 1) * 1e-7 * (step + 1) for step, figure in enumerate(isolated.FIGURES)}
            for index, name in enumerate(circuit.DEVICES)}


def text_of(printed):
    lines = [f"isolated {name} {figure} {value!r}" for name, figures in printed.items()
             for figure, value in figures.items()]
    return "\n".join(lines + ["end"]) + "\n"


def test_a_good_output_gives_every_figure():
    printed = printed_of()
    assert isolated.parse(text_of(printed), "synthetic") == printed


def spoil(pattern, replacement):
    text, count = re.subn(pattern, replacement, text_of(printed_of()), flags=re.MULTILINE)
    assert count, pattern
    return text


OUTPUT_ERRORS = [
    pytest.param(spoil(r"^isolated M10 capbd .*\n", ""), "device M10 has no capbd", id="figure"),
    pytest.param(spoil(r"^isolated MB3 .*\n", ""), "no device MB3", id="device"),
    pytest.param(spoil(r"^(isolated M3 id) .*$", r"\1 1.2e-05x"), "M3 id '1.2e-05x' is not a number",
                 id="garbled number"),
    pytest.param(spoil(r"^(isolated M3 gm) .*$", r"\1 nan"), "M3 gm 'nan' is not a number", id="nan"),
    pytest.param(spoil(r"^(isolated M4 isub_step_up .*)$", r"\1\n\1"), "M4 isub_step_up printed twice",
                 id="twice"),
    pytest.param(spoil(r"^end$", "isolated MQ1 id 1e-06\nend"), "MQ1 is not a device of the deck", id="unknown"),
    pytest.param(spoil(r"^end$", "isolated MCVBP2 id 1e-06\nend"), "MCVBP2 is not a device of the deck",
                 id="bypass device outside the deck"),
    pytest.param(spoil(r"^end$", "isolated M1 ids 1e-06\nend"), "ids is not a figure", id="unknown figure"),
    pytest.param(spoil(r"^(isolated M4 gds) .*$", r"\1"), "unparsed line 'isolated M4 gds'", id="no value"),
    pytest.param(spoil(r"^end\n", ""), "no end line, the run was cut short", id="cut short"),
    pytest.param(spoil(r"^end\n", "end\nisolated M1 id 1e-06\n"), "after the end line", id="after the end"),
]


@pytest.mark.parametrize("text, message", OUTPUT_ERRORS)
def test_an_output_that_cannot_be_read_is_an_error(text, message):
    with pytest.raises(IsolatedError, match=message):
        isolated.parse(text, "synthetic")


BYPASSED = tuple(circuit.DEVICES) + ("MCVBP2", "MCVBN1")


def test_a_deck_with_bypass_devices_gives_their_figures_too():
    printed = printed_of()
    printed["MCVBP2"] = dict(printed["M10"])
    printed["MCVBN1"] = dict(printed["M3"])
    assert isolated.parse(text_of(printed), "synthetic", BYPASSED) == printed

    del printed["MCVBN1"]
    with pytest.raises(IsolatedError, match="no device MCVBN1"):
        isolated.parse(text_of(printed), "synthetic", BYPASSED)
    del printed["MCVBP2"]["cgso"]
    with pytest.raises(IsolatedError, match="device MCVBP2 has no cgso"):
        isolated.parse(text_of(printed), "synthetic", BYPASSED[:-1])


# conversion

PFET = {"id": 5e-5, "isub": 1e-7, "gm": 6e-4, "gds": 3.6e-6, "gmbs": 1e-4, "vth": -1.2, "vdsat": -0.13,
        "cgg": 4e-13, "cgd": -5e-14, "cdd": 6e-14, "css": 3.9e-13, "cgso": 2e-14, "cgdo": 2e-14, "cgbo": 1e-15,
        "capbd": 3e-14, "capbs": 3.2e-14,
        "id_step_up": 1.8e-8, "id_step_down": -1.8e-8, "isub_step_up": 3.2e-9, "isub_step_down": -3.0e-9,
        # the rest of a charge matrix whose rows and columns sum to zero with cgg, cgd, cdd and css
        "cdg": -1e-14, "cds": -4e-14, "cdb": -1e-14, "cgs": -3.3e-13, "cgb": -2e-14, "csd": -5e-15,
        "csg": -2.8e-13, "csb": -1.05e-13, "cbd": -5e-15, "cbg": -1.1e-13, "cbs": -2e-14, "cbb": 1.35e-13}


def test_the_totals_follow_the_characterisation():
    totals = isolated.totals(PFET)
    assert totals["cgg"] == pytest.approx(4.41e-13)
    assert totals["cgd"] == pytest.approx(7e-14)
    assert totals["cdd"] == pytest.approx(1.1e-13)
    assert totals["css"] == pytest.approx(4.42e-13)
    assert (totals["vth"], totals["vdsat"]) == (1.2, 0.13)
    assert (totals["matrix"]["dg"], totals["matrix"]["gd"], totals["matrix"]["bs"]) == (-1e-14, -5e-14, -2e-14)
    assert len(totals["matrix"]) == 16


def test_the_drain_conductances_are_central_differences_in_the_magnitude_of_vds():
    totals = isolated.totals(PFET)
    assert totals["gds_channel"] == pytest.approx(3.6e-8 / (2 * isolated.DELTA))
    assert totals["gds_terminal"] == pytest.approx(4.22e-8 / (2 * isolated.DELTA))
    assert totals["gds_terminal"] > totals["gds_channel"] > 0


# deck

def nodes_of():
    nodes = {node: 0.1 + 0.1 * index for index, node in
             enumerate(sorted({node for _, *terminals in circuit.DEVICES.values() for node in terminals}))}
    nodes.update(vdd=3.3, vss=0.0, y2=2.98, gp=2.0, vbp2=1.59, x2=0.3, gn=1.07, vbn2=1.42)
    return nodes


def test_a_node_missing_from_the_run_is_an_error():
    nodes = nodes_of()
    del nodes["gp"]
    with pytest.raises(IsolatedError, match="no node gp in the run"):
        isolated.biases(nodes)


def test_a_bypass_device_sits_with_its_gate_on_its_line_and_the_rest_on_its_rail():
    found = isolated.biases(nodes_of(), BYPASSED)
    assert found["MCVBP2"] == pytest.approx({"vgs": 3.3 - 1.59, "vds": 0.0, "vsb": 0.0})
    assert found["MCVBN1"] == pytest.approx({"vgs": nodes_of()["vbn1"], "vds": 0.0, "vsb": 0.0})
    assert found["M10"] == isolated.biases(nodes_of())["M10"]


@pytest.mark.parametrize("node", ["vbp2", "vdd"])
def test_a_bypass_device_without_its_line_or_rail_in_the_run_is_an_error(node):
    nodes = nodes_of()
    del nodes[node]
    with pytest.raises(IsolatedError, match=f"MCVBP2: no node {node} in the run"):
        isolated.biases(nodes, ("MCVBP2",))


def test_a_name_that_is_no_device_is_an_error():
    with pytest.raises(IsolatedError, match="MQ1 is neither a device of opamp nor a bypass device"):
        isolated.biases(nodes_of(), ("MQ1",))


def test_the_sizings_bypass_devices_follow_the_devices_of_opamp():
    devices = {name: {} for name in circuit.DEVICES}
    assert isolated.names_of({"devices": devices}) == tuple(circuit.DEVICES)
    devices.update(MCVNF={}, MCVBP={})
    assert isolated.names_of({"devices": devices}) == tuple(circuit.DEVICES) + ("MCVBP", "MCVNF")
    with pytest.raises(IsolatedError, match="sizing: no devices"):
        isolated.names_of({"devices": []})


def test_a_bypass_device_of_the_wrong_kind_is_an_error():
    broken = {"devices": {"MCVBP2": dict(LAYOUT_OF, kind=circuit.NFET)}}
    with pytest.raises(IsolatedError, match=f"sizing device MCVBP2: kind '{circuit.NFET}' is not {circuit.PFET}"):
        isolated.size_of(broken, "MCVBP2")
    assert isolated.size_of({"devices": {"MCVBP2": dict(LAYOUT_OF, kind=circuit.PFET)}}, "MCVBP2")["nf"] == 20


def schematic():
    found = {}
    for cell in CELLS:
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("XM") and "sky130_fd_pr__" in line:
                found[words[0][1:]] = {key.lower(): float(value) for key, value in
                                       (word.split("=") for word in words if "=" in word)}
    return found


LAYOUT_OF = {"w": 100.0, "l": 4.0, "nf": 20, "ad": 14.5, "as": 14.5, "pd": 110.0, "ps": 110.0}


@pytest.fixture(scope="module")
def synthetic_deck(sizing):
    names = isolated.names_of(sizing)
    sizes = {name: isolated.size_of(sizing, name) for name in names}
    return isolated.deck(isolated.biases(nodes_of(), names), sizes, "ss", -40.0, "models.lib")


def test_every_instance_is_the_schematics(synthetic_deck):
    instances = {}
    for line in synthetic_deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and (words[0][1:].upper() in circuit.DEVICES
                                                   or words[0][1:].upper() in circuit.BYPASS):
            instances[words[0][1:].upper()] = {key: float(value) for key, value in
                                               (word.split("=") for word in words if "=" in word)}
    assert instances == schematic()


@pytest.mark.parametrize("name, vds", [("M10", 0.98), ("M6", 0.77)])
def test_the_drain_steps_up_then_down_in_magnitude(synthetic_deck, name, vds):
    sign = KINDS[circuit.DEVICES[name][0]]
    node = name.lower()
    assert f"vd_{node} d_{node} 0 dc {sign * vds:.9g}" in synthetic_deck
    steps = [float(value) for value in re.findall(rf"^alter vd_{node} dc = (\S+)$", synthetic_deck, re.MULTILINE)]
    assert steps == pytest.approx([sign * (vds + isolated.DELTA), sign * (vds - isolated.DELTA)])
    up, down = (match.start() for match in re.finditer(f"^alter vd_{node} ", synthetic_deck, re.MULTILINE))
    assert up < synthetic_deck.index(f"{name} id_step_up") < down < synthetic_deck.index(f"{name} id_step_down")


def test_a_bypass_device_is_stepped_about_a_drain_at_its_source():
    sizes = {"MCVBP2": dict(LAYOUT_OF, kind=circuit.PFET), "MCVBN1": dict(LAYOUT_OF, kind=circuit.NFET)}
    text = isolated.deck(isolated.biases(nodes_of(), tuple(sizes)), sizes, "tt", 27.0, "models.lib")
    assert "vg_mcvbp2 g_mcvbp2 0 dc -1.71" in text
    assert f"vg_mcvbn1 g_mcvbn1 0 dc {nodes_of()['vbn1']:.9g}" in text
    for name, sign in (("mcvbp2", -1), ("mcvbn1", 1)):
        assert float(re.search(rf"^vd_{name} d_{name} 0 dc (\S+)$", text, re.MULTILINE).group(1)) == 0
        steps = [float(value) for value in re.findall(rf"^alter vd_{name} dc = (\S+)$", text, re.MULTILINE)]
        assert steps == pytest.approx([sign * isolated.DELTA, -sign * isolated.DELTA])
    for figure in isolated.PRINTED_AT_BIAS:
        assert f'echo "isolated MCVBP2 {figure} $&value"' in text


def test_a_missing_run_is_an_error(sizing, tmp_path):
    with pytest.raises(IsolatedError, match="run at tt: no run folder"):
        isolated.run(sizing, tmp_path, "tt", tmp_path / "isolated")


# ngspice, at the bias of a fresh run of the operating-point bench

@pytest.fixture(scope="module")
def simulated(sizing, tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed", pytrace=False)
    out = tmp_path_factory.mktemp("oppoint")
    run = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "oppoint", "--schematic", "--corner",
                          ",".join(CORNERS), "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    folder = out / "spec" / "oppoint"
    runs = {corner: check.read_run(folder, check.sizing_corner(sizing, corner)) for corner in CORNERS}
    alone = tmp_path_factory.mktemp("isolated")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        figures = dict(zip(CORNERS, pool.map(lambda corner: isolated.run(sizing, folder, corner, alone), CORNERS)))
    return runs, figures


@pytest.mark.parametrize("corner", CORNERS)
def test_each_device_alone_carries_its_current_and_gm(simulated, corner):
    runs, figures = simulated
    compared = 0
    for name, probed in runs[corner].devices.items():
        if name in circuit.OFF or probed["id"] <= CARRYING:
            continue
        alone = figures[corner][name]
        assert alone["id"] / probed["id"] == pytest.approx(1, abs=0.01), name
        assert alone["gm"] / probed["gm"] == pytest.approx(1, abs=0.01), name
        compared += 1
    assert compared >= len(stability.FOLLOWER)


def test_the_substrate_current_raises_the_drain_conductance_of_m10_at_ss_cold(simulated):
    runs, figures = simulated
    m10 = figures["ss_cold"]["M10"]
    assert m10["gds_terminal"] >= 1.1 * m10["gds_channel"]
    assert m10["gds_channel"] / m10["gds"] == pytest.approx(1, abs=0.02)
    assert m10["gds_channel"] / runs["ss_cold"].devices["M10"]["gds"] == pytest.approx(1, abs=0.02)


def test_a_drain_sweep_of_m10_alone_gives_its_terminal_conductance(simulated, sizing, tmp_path):
    runs, figures = simulated
    kind, *terminals = circuit.DEVICES["M10"]
    sign = KINDS[kind]
    vgs, vds, vsb = circuit.magnitudes(kind, *(runs["ss_cold"].nodes[node] for node in terminals))
    size = sizing["devices"]["M10"]
    process, temp = isolated.corner_of(sizing, "ss_cold")
    deck = "\n".join([
        "* M10 alone, its drain swept around the bias",
        f'.lib "{characterise.models()}" {process}',
        f".temp {temp:g}",
        f"vg g 0 dc {sign * vgs:.9g}",
        f"vd d 0 dc {sign * vds:.9g}",
        f"vb b 0 dc {-sign * vsb:.9g}",
        f"xm10 d g 0 b sky130_fd_pr__{kind} " + " ".join(f"{key}={size[key]:.9g}" for key in isolated.LAYOUT),
        ".control",
        "set filetype=binary",
        f"dc vd {sign * (vds - SWEEP):.9g} {sign * (vds + SWEEP):.9g} {sign * STEP:.9g}",
        "write sweep.raw",
        ".endc",
        ".end",
    ]) + "\n"
    folder = characterise.run_ngspice(tmp_path / "sweep", deck)
    [plot] = raw.read(folder / "sweep.raw")

    # the current into the drain source is the drain's terminal current, with its sign by kind
    drain = sign * plot["v(v-sweep)"] - vds
    current = -sign * plot["i(vd)"]
    assert len(drain) == round(2 * SWEEP / STEP) + 1
    slope = np.polyfit(drain, current, 2)[1]
    assert figures["ss_cold"]["M10"]["gds_terminal"] / slope == pytest.approx(1, abs=0.03)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_bypass_device_is_simulated_at_its_line(simulated, sizing, corner):
    runs, figures = simulated
    bypassed = [name for name in circuit.BYPASS if name in sizing["devices"]]
    if not bypassed:
        pytest.fail(f"{SIZING} holds no bypass device", pytrace=False)
    for name in bypassed:
        kind, _, line, rail, _ = circuit.BYPASS[name]
        alone = figures[corner][name]
        assert alone["vgs"] == pytest.approx(abs(runs[corner].nodes[line] - runs[corner].nodes[rail])), name
        assert (alone["vds"], alone["vsb"]) == (0.0, 0.0), name
        # a MOS capacitor in inversion holds most of its gate charge in its channel
        assert alone["matrix"]["gg"] > 0.5 * alone["cgg"] > 0, name
        assert alone["cgg"] == pytest.approx(alone["matrix"]["gg"] + alone["cgso"] + alone["cgdo"] + alone["cgbo"])


def test_each_charge_matrix_is_neutral_at_tt(simulated):
    _, figures = simulated
    for name, alone in figures["tt"].items():
        matrix = alone["matrix"]
        rows = [sum(matrix[row + column] for column in isolated.TERMINALS) for row in isolated.TERMINALS]
        columns = [sum(matrix[row + column] for row in isolated.TERMINALS) for column in isolated.TERMINALS]
        assert max(map(abs, rows + columns)) <= 1e-3 * alone["cgg"], name
        assert alone["cgg"] == pytest.approx(matrix["gg"] + alone["cgso"] + alone["cgdo"] + alone["cgbo"]), name
