import importlib.util
import json
import math
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location("raw_cases", Path(__file__).resolve().parents[1] / "raw" / "write.py")
raw_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(raw_cases)

CORNERS = ("typ", "high", "low")
SECTIONS = ("tt", "hh", "ll")
TEMPERATURES = (-40, 27, 125)
WIDTHS = (0.69, 1.41)
SCALE = {"typ": 1.0, "high": 1.15, "low": 0.85}

# a bottom plate 22 x 21 um and a top plate 19 x 19 um for a 20 x 20 um mim
GEOMETRY = {"bottom_margin": (0.5, 1.5, 0.5, 0.5), "top_inset": (0.5, 0.5, 0.5, 0.5)}
COEFFICIENTS = {"substrate_area": 10e-18, "substrate_perimeter": 20e-18, "overlap": 100e-18, "fringe_top": 50e-18,
                "fringe_bottom": 40e-18}


# linear in temperature, so that a lookup between grid points is exact
def rsq(corner, temp, width):
    return 2000 * SCALE[corner] * (1 + 1e-3 * (temp - 27)) * (1 + 0.05 / width)


def rend(corner, temp, width):
    return 50 * SCALE[corner] + 0.1 * (temp - 27) + 10 * width


def mim(corner, temp):
    return (2e-15 * SCALE[corner] * (1 + 1e-4 * (temp - 27)), 1.5e-16, 4.5e-17)


def table():
    grid = [(corner, temp) for corner in CORNERS for temp in TEMPERATURES]
    shape = (len(CORNERS), len(TEMPERATURES))
    arrays = {
        "corners": np.array(CORNERS), "sections": np.array(SECTIONS),
        "temperatures": np.array(TEMPERATURES, dtype=float), "widths": np.array(WIDTHS),
        "rsq": np.array([[rsq(corner, temp, width) for width in WIDTHS] for corner, temp in grid]).reshape(shape + (-1,)),
        "rend": np.array([[rend(corner, temp, width) for width in WIDTHS] for corner, temp in grid]).reshape(shape + (-1,)),
    }
    for index, name in enumerate(("mim_ca", "mim_cp", "mim_c0")):
        arrays[name] = np.array([mim(corner, temp)[index] for corner, temp in grid]).reshape(shape)
    arrays.update({name: np.array(value) for name, value in GEOMETRY.items()})
    arrays.update({name: np.array(value) for name, value in COEFFICIENTS.items()})
    return arrays


def save(root, arrays):
    np.savez(Path(root) / "passives.npz", **arrays)


def write(root, arrays=None, manifest=True):
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    save(root, table() if arrays is None else arrays)
    if manifest:
        record = {"passives": {"file": "passives.npz", "corners": dict(zip(CORNERS, SECTIONS))}}
        (root / "manifest.json").write_text(json.dumps(record, indent=1) + "\n")
    return root


# one-point plots through the writer of the raw reader's cases
def plot(name, vectors, complex_values=False):
    return raw_cases.plot(name, {vector: [value] for vector, value in vectors.items()}, complex_values)


def resistance(width, length, corner="typ", temp=27):
    return 2 * rend(corner, temp, width) + rsq(corner, temp, width) * length / width


def capacitance(width, length, corner="typ", temp=27):
    area, perimeter, constant = mim(corner, temp)
    return area * width * length + perimeter * 2 * (width + length) + constant


def simulated(passives, corner="typ", change=None):
    """the op and ac plots of one corner as ngspice writes them, from the hand tables above"""
    plots = []
    for temp in passives.TEMPERATURES:
        point = {"i(vt)": -1 / (1000 * (1 + passives.THERMOMETER_TC * (temp - passives.THERMOMETER_TNOM)))}
        for index, width in enumerate(passives.WIDTHS):
            for step, length in enumerate(passives.RES_LENGTHS):
                point[f"i(vr{index}_{step})"] = -passives.RES_VOLTS / resistance(width, length, corner, temp)
        sweep = {"frequency": passives.FREQUENCY}
        for index, (width, length) in enumerate(passives.MIM_SIZES):
            sweep[f"i(vc{index})"] = -2j * math.pi * passives.FREQUENCY * capacitance(width, length, corner, temp)
        if change:
            change(temp, point, sweep)
        plots.append(plot("Operating Point", point))
        plots.append(plot("AC Analysis", sweep, complex_values=True))
    return plots


def write_raw(path, plots):
    raw_cases.write(path, plots)
