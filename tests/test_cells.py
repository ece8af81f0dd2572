import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def params(cell):
    text = (ROOT / "layout" / "params" / f"{cell}.tcl").read_text()
    words = re.sub(r"#.*", "", text).split()
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}


def instance(cell, name):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    line = next(line for line in text.splitlines() if line.upper().startswith(name.upper() + " "))
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line)}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    deck = (ROOT / "tests" / "cases" / "cells" / "passives.sp").read_text()
    (folder / "passives.sp").write_text(deck.format(models=MODELS, root=ROOT, volts=1.0))
    run = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(\S+) = ([-+\d.e]+)$", run.stdout, re.MULTILINE))
    assert {"-i(va)", "mag(i(vx))", "mag(i(vy))"} <= set(values), run.stdout
    return {key: float(value) for key, value in values.items()}


def test_schematics_carry_the_layout_sizes():
    cap = params("ccomp")
    count = int(cap["count"])
    for name in [f"XC{index}_{unit}" for index in (1, 2) for unit in range(count)]:
        assert instance("ccomp", name) == {"w": cap["w"], "l": cap["l"]}
    with pytest.raises(StopIteration):
        instance("ccomp", f"XC1_{count}")
    res = params("rbias")
    assert instance("rbias", "XR1") == {"l": res["l"]}
    assert "res_xhigh_po_1p41" in (ROOT / "cells" / "rbias.spice").read_text()
    assert res["w"] == 1.41


# area term of the kit's model, 2 fF/um2 on the drawn size grown by 0.15 um, count units a capacitor
def test_each_compensation_cap_matches_the_hand_value(simulated):
    cap = params("ccomp")
    hand = cap["count"] * 2e-15 * (cap["w"] + 0.15) * (cap["l"] + 0.15)
    for probe in ("mag(i(vx))", "mag(i(vy))"):
        farads = simulated[probe] / (2 * math.pi * 1e6)
        assert farads == pytest.approx(hand, rel=0.01)
    sizing = json.loads((ROOT / "design" / "opamp.sizing.json").read_text())
    assert 2 * hand == pytest.approx(sizing["passives"]["cc"]["total_typ_f"], rel=0.01)


# 2000 ohm/sq over the effective size, and two heads of 188.2 ohm um over (weff + 1.41)
def test_bias_resistor_matches_the_hand_value(simulated):
    res = params("rbias")
    weff = res["w"] - 0.056
    hand = 2000 * (res["l"] - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    assert 1.0 / simulated["-i(va)"] == pytest.approx(hand, rel=0.01)
