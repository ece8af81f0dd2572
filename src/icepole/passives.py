import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from icepole import raw
from icepole.tables import read_arrays, read_manifest

FILE = "passives.npz"
CORNERS = {"typ": "tt", "high": "hh", "low": "ll"}
TEMPERATURES = (-40, 27, 125)

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_LENGTHS = (2.0, 8.0, 20.0)
RES_VOLTS = 0.01

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIZES = ((2.0, 2.0), (30.0, 30.0), (2.0, 30.0), (10.0, 20.0))
MIM_RANGE = (2.0, 30.0)
FREQUENCY = 1e6

FIT_LIMIT = 1e-3
THERMOMETER_TC = 0.01
THERMOMETER_TNOM = 27.0
TEMPERATURE_LIMIT = 0.01

# the reference cell is not square, so the margins of each side stay apart
GEOMETRY_SIZE = (10.0, 20.0)
SIDES = ("west", "east", "south", "north")

# extract style ngspice, nominal variant, in aF/um2 and aF/um
COEFFICIENTS = {
    "substrate_area": ("defaultareacap", "allm3 metal3"),
    "substrate_perimeter": ("defaultperimeter", "allm3 metal3"),
    "overlap": ("defaultoverlap", "allm4 metal4 allm3 metal3"),
    "fringe_top": ("defaultsideoverlap", "allm4 metal4 allm3 metal3"),
    "fringe_bottom": ("defaultsideoverlap", "allm3 metal3 allm4 metal4"),
}
ATTO = 1e-18

# the model counts the fringe in full and leaves out the metal4 of the bottom contact, which puts it a few
# per cent off magic at the ccomp size and up to 18 % off for lone cells from 5 um up
FACTOR = 1.25

TABLES = ("rsq", "rend")
MIM_TABLES = ("mim_ca", "mim_cp", "mim_c0")
GEOMETRY = ("bottom_margin", "top_inset")
ARRAYS = ("corners", "sections", "temperatures", "widths") + TABLES + MIM_TABLES + GEOMETRY + tuple(COEFFICIENTS)


class PassiveError(Exception):
    pass


def resistor(width):
    return f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")


def _listed(values):
    return ", ".join(f"{value:g}" for value in values)


# simulation

def deck(corner, library):
    section = CORNERS[corner]
    lines = [
        f"* res_xhigh_po and cap_mim_m3_1 at the {corner} passive corner",
        f'.lib "{library}" {section}',
        f".model thermometer r tc1={THERMOMETER_TC:g} tnom={THERMOMETER_TNOM:g}",
        "vt t 0 1",
        "rt t 0 thermometer r=1000",
    ]
    for index, width in enumerate(WIDTHS):
        for step, length in enumerate(RES_LENGTHS):
            lines += [f"vr{index}_{step} r{index}_{step} 0 {RES_VOLTS:g}",
                      f"xr{index}_{step} r{index}_{step} 0 0 {resistor(width)} l={length:g}"]
    for index, (width, length) in enumerate(MIM_SIZES):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 {MIM} w={width:g} l={length:g}"]

    # one process for every temperature, each an op and an ac plot
    lines += [
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "foreach temperature " + " ".join(f"{temp:g}" for temp in TEMPERATURES),
        "option temp=$temperature",
        "op",
        "write passives.raw",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "write passives.raw",
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _vector(plot, name, where):
    try:
        value = plot[name]
    except raw.RawError as error:
        raise PassiveError(f"{where}: {error}") from None
    if len(value) != 1 or not np.all(np.isfinite(value)):
        raise PassiveError(f"{where}: {name} is {value}, not one finite value")
    return value[0]


def _temperature(plot, temp, where):
    current = -float(np.real(_vector(plot, "i(vt)", where)))
    seen = THERMOMETER_TNOM + (1 / (1000 * current) - 1) / THERMOMETER_TC
    if abs(seen - temp) > TEMPERATURE_LIMIT:
        raise PassiveError(f"{where}: the thermometer reads {seen:.3f} C")


def _residual(fitted, values):
    return float(np.max(np.abs(fitted - values) / np.abs(values)))


def _resistors(plot, where):
    rsq, rend = [], []
    lengths = np.array(RES_LENGTHS)
    for index, width in enumerate(WIDTHS):
        current = np.array([-float(np.real(_vector(plot, f"i(vr{index}_{step})", where)))
                            for step in range(len(lengths))])
        if not np.all(current > 0):
            raise PassiveError(f"{where}: a resistor of w={width:g} carries no current")
        resistance = RES_VOLTS / current
        slope, intercept = np.polyfit(lengths, resistance, 1)
        residual = _residual(intercept + slope * lengths, resistance)
        if residual > FIT_LIMIT:
            raise PassiveError(f"{where}: the line through R(L) of w={width:g} misses by {residual:.3%}, "
                               f"more than {FIT_LIMIT:.1%}")
        rsq.append(slope * width)
        rend.append(intercept / 2)
    return rsq, rend


def _capacitors(plot, where):
    frequency = float(np.real(_vector(plot, "frequency", where)))
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise PassiveError(f"{where}: ac point at {frequency:g} Hz, not {FREQUENCY:g} Hz")
    capacitance = np.array([-float(np.imag(_vector(plot, f"i(vc{index})", where))) / (2 * math.pi * FREQUENCY)
                            for index in range(len(MIM_SIZES))])
    if not np.all(capacitance > 0):
        raise PassiveError(f"{where}: a capacitor draws no current")
    sizes = np.array(MIM_SIZES)
    terms = np.column_stack([sizes[:, 0] * sizes[:, 1], 2 * (sizes[:, 0] + sizes[:, 1]), np.ones(len(sizes))])
    solution = np.linalg.lstsq(terms, capacitance, rcond=None)[0]
    residual = _residual(terms @ solution, capacitance)
    if residual > FIT_LIMIT:
        raise PassiveError(f"{where}: the area and perimeter fit of the capacitors misses by {residual:.3%}, "
                           f"more than {FIT_LIMIT:.1%}")
    return solution


def convert(folder, corner):
    path = Path(folder) / "passives.raw"
    plots = raw.read(path)
    names = [plot.name for plot in plots]
    expected = ["Operating Point", "AC Analysis"] * len(TEMPERATURES)
    if names != expected:
        raise PassiveError(f"{path}: plots {names}, not an op and an ac plot for each of {_listed(TEMPERATURES)} C")
    shape = (len(TEMPERATURES), len(WIDTHS))
    result = {name: np.empty(shape) for name in TABLES}
    result.update({name: np.empty(len(TEMPERATURES)) for name in MIM_TABLES})
    for index, temp in enumerate(TEMPERATURES):
        point, sweep = plots[2 * index], plots[2 * index + 1]
        where = f"{path}: {corner} {temp:g} C"
        _temperature(point, temp, where)
        result["rsq"][index], result["rend"][index] = _resistors(point, where)
        for name, value in zip(MIM_TABLES, _capacitors(sweep, where)):
            result[name][index] = value
    return result


# magic: technology coefficients and a generated cell

def pdk():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def technology():
    name = pdk().name
    return pdk() / "libs.tech" / "magic" / f"{name}.tech"


def _extract_lines(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PassiveError(f"{path}: {error.strerror}") from None

    # sections run from their keyword to "end"; lines before the first variants line hold for every variant
    section = None
    style = nominal = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None:
            section = words[0]
        elif words == ["end"]:
            section = None
        elif section != "extract":
            continue
        elif words[0] == "style":
            style = words[1:2] == ["ngspice"]
            nominal = True
        elif words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            nominal = "()" in listed or "*" in listed
        elif style and nominal:
            yield words


def coefficients(path):
    found = {name: [] for name in COEFFICIENTS}
    for words in _extract_lines(path):
        for name, (keyword, layers) in COEFFICIENTS.items():
            if words[0] == keyword and " ".join(words[1:-1]) == layers:
                try:
                    found[name].append(float(words[-1]) * ATTO)
                except ValueError:
                    raise PassiveError(f"{path}: {' '.join(words)} ends in no number") from None
    values = {}
    for name, (keyword, layers) in COEFFICIENTS.items():
        if not found[name]:
            raise PassiveError(f"{path}: no {keyword} {layers} in the nominal ngspice extract style")
        if len(set(found[name])) > 1:
            raise PassiveError(f"{path}: {keyword} {layers} is given as {_listed(found[name])} in the nominal style")
        values[name] = found[name][0]
    return values


MAGIC_SCRIPT = """\
set index 0
foreach {{width length}} {{{sizes}}} {{
    load scratch$index -silent
    box values 0 0 0 0
    magic::gencell sky130::{mim} probe$index w $width l $length m 1
    select cell probe$index
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $def
    save mim$index
    incr index
}}
puts "unit [cif scale out]"
quit -noprompt
"""


def _magic(folder, sizes):
    rcfile = pdk() / "libs.tech" / "magic" / f"{pdk().name}.magicrc"
    if not rcfile.is_file():
        raise PassiveError(f"no magic start-up file at {rcfile}")
    script = MAGIC_SCRIPT.format(sizes=" ".join(f"{width:g} {length:g}" for width, length in sizes), mim=MIM)
    (folder / "mim.tcl").write_text(script)
    with open(folder / "magic.log", "w") as log:
        try:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "mim.tcl"], cwd=folder,
                           stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=300)
        except FileNotFoundError:
            raise PassiveError("magic not found") from None
        except subprocess.TimeoutExpired:
            raise PassiveError(f"magic in {folder} did not finish") from None
    text = (folder / "magic.log").read_text(errors="replace")
    units = re.findall(r"^unit ([\d.eE+-]+)$", text, re.MULTILINE)
    if not units:
        raise PassiveError(f"{folder / 'magic.log'}: magic printed no unit, so the script did not finish")
    return round(float(units[-1]), 6)


def read_mag(path, unit):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PassiveError(f"{path}: unreadable ({error})") from None
    rects = {}
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        section = re.fullmatch(r"<< (\S+) >>", line.strip())
        if section:
            layer = section.group(1)
            continue
        if line.startswith("rect ") and layer:
            try:
                values = [int(word) for word in line.split()[1:]]
            except ValueError:
                values = []
            if len(values) != 4:
                raise PassiveError(f"{path}:{number}: garbled rect '{line}'")
            rects.setdefault(layer, []).append(np.array(values) * unit)
    return rects


def _box(rects):
    stack = np.array(rects)
    return np.array([stack[:, 0].min(), stack[:, 1].min(), stack[:, 2].max(), stack[:, 3].max()])


def plates(path, unit, width, length):
    rects = read_mag(path, unit)
    for layer in ("metal3", "mimcap", "mimcapcontact", "metal4"):
        if layer not in rects:
            raise PassiveError(f"{path}: no {layer} in the generated cell")
    capm = _box(rects["mimcap"] + rects["mimcapcontact"])
    size = capm[2:] - capm[:2]
    if not np.allclose(size, (width, length), atol=unit / 2):
        raise PassiveError(f"{path}: capm is {size[0]:g} x {size[1]:g} um, not {width:g} x {length:g} um")
    inside = [rect for rect in rects["metal4"] + rects["mimcapcontact"]
              if rect[0] >= capm[0] and rect[1] >= capm[1] and rect[2] <= capm[2] and rect[3] <= capm[3]]
    top = _box(inside)
    bottom = _box(rects["metal3"] + rects.get("via3", []))
    return {"capm": capm, "top": top, "bottom": bottom}


def generate(folder, sizes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for leftover in folder.glob("*.mag"):
        leftover.unlink()
    unit = _magic(folder, sizes)
    cells = []
    for index, (width, length) in enumerate(sizes):
        path = folder / f"mim{index}.mag"
        if not path.is_file():
            raise PassiveError(f"magic wrote no {path}; see {folder / 'magic.log'}")
        cells.append(plates(path, unit, width, length))
        path.unlink()
    return cells


def margins(cell):
    capm, top, bottom = cell["capm"], cell["top"], cell["bottom"]
    bottom_margin = np.array([capm[0] - bottom[0], bottom[2] - capm[2], capm[1] - bottom[1], bottom[3] - capm[3]])
    top_inset = np.array([top[0] - capm[0], capm[2] - top[2], top[1] - capm[1], capm[3] - top[3]])
    return {"bottom_margin": bottom_margin.round(4), "top_inset": top_inset.round(4)}


def predicted(arrays, width, length):
    west, east, south, north = arrays["bottom_margin"]
    bottom = np.array([-west, -south, width + east, length + north])
    west, east, south, north = arrays["top_inset"]
    top = np.array([west, south, width - east, length - north])
    return {"bottom": bottom, "top": top}


def parasitics(arrays, width, length):
    shapes = predicted(arrays, width, length)
    bottom = shapes["bottom"][2:] - shapes["bottom"][:2]
    top = shapes["top"][2:] - shapes["top"][:2]

    # the top plate lies inside the bottom plate, so no bottom edge fringes up to metal4 of the top
    return {
        "bottom_substrate": float(arrays["substrate_area"] * bottom.prod()
                                  + arrays["substrate_perimeter"] * 2 * bottom.sum()),
        "top_bottom": float(arrays["overlap"] * top.prod() + arrays["fringe_top"] * 2 * top.sum()),
    }


def _magic_version():
    try:
        run = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                             timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "unknown"
    return run.stdout.strip() or "unknown"


# jobs of the tables step

class CornerJob:
    def __init__(self, corner):
        self.corner = corner
        self.label = f"passives {corner}"
        self.result = None

    def run(self, out, library, simulate):
        started = time.monotonic()
        folder = Path(out) / "run" / f"passives_{self.corner}"
        simulate(folder, deck(self.corner, library))
        self.result = convert(folder, self.corner)
        for leftover in folder.glob("*.raw"):
            leftover.unlink()
        return time.monotonic() - started


class GeometryJob:
    label = "passives mim geometry"

    def __init__(self):
        self.result = None

    def run(self, out, library, simulate):
        started = time.monotonic()
        cell = generate(Path(out) / "run" / "passives_geometry", [GEOMETRY_SIZE])[0]
        self.result = dict(margins(cell), **coefficients(technology()))
        return time.monotonic() - started


def jobs():
    return [CornerJob(corner) for corner in CORNERS] + [GeometryJob()]


def finish(out, work):
    work = [job for job in work if isinstance(job, (CornerJob, GeometryJob))]
    fits = {job.corner: job.result for job in work if isinstance(job, CornerJob)}
    geometry = [job.result for job in work if isinstance(job, GeometryJob)]
    if sorted(fits) != sorted(CORNERS) or len(geometry) != 1 or None in fits.values() or None in geometry:
        raise PassiveError("the passive jobs did not all finish")
    arrays = {
        "corners": np.array(list(CORNERS)), "sections": np.array(list(CORNERS.values())),
        "temperatures": np.array(TEMPERATURES, dtype=float), "widths": np.array(WIDTHS),
        "res_lengths": np.array(RES_LENGTHS), "res_volts": np.array(RES_VOLTS),
        "mim_sizes": np.array(MIM_SIZES), "frequency": np.array(FREQUENCY),
        "geometry_size": np.array(GEOMETRY_SIZE), "technology": np.array(str(technology())),
    }
    for name in TABLES + MIM_TABLES:
        arrays[name] = np.stack([fits[corner][name] for corner in CORNERS])
    arrays.update({name: np.array(value) for name, value in geometry[0].items()})
    for name, value in arrays.items():
        if value.dtype.kind == "f" and not np.all(np.isfinite(value)):
            raise PassiveError(f"{name} holds values that are not finite")

    target = Path(out) / FILE
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(target)
    return {
        "file": FILE,
        "corners": dict(CORNERS),
        "temperatures": list(TEMPERATURES),
        "widths": list(WIDTHS),
        "technology": str(technology()),
        "magic": _magic_version(),
        "jobs": [job.label for job in work],
    }


# loader

def _shape(path, arrays, name, shape):
    value = arrays[name]
    if value.shape != shape or value.dtype.kind not in "fiu":
        raise PassiveError(f"{path}: {name} has shape {value.shape}, not {shape} numbers")
    return value.astype(float)


def _number(where, name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PassiveError(f"{where}: {name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PassiveError(f"{where}: {name} {value!r} is not a number")
    return number


class Passives:
    def __init__(self, root="build/tables"):
        self.root = Path(root)
        manifest, record = read_manifest(self.root, PassiveError)
        if not isinstance(record.get("passives"), dict):
            raise PassiveError(f"{manifest}: the set was built without the passives")

        self.path = path = self.root / FILE
        arrays = read_arrays(path, ARRAYS, PassiveError)
        if arrays["corners"].ndim != 1 or arrays["corners"].dtype.kind != "U" or not len(arrays["corners"]):
            raise PassiveError(f"{path}: corners is not a list of names")
        self.corners = tuple(str(name) for name in arrays["corners"])
        self.temperatures = _shape(path, arrays, "temperatures", arrays["temperatures"].shape)
        self.widths = _shape(path, arrays, "widths", arrays["widths"].shape)
        for name, axis in (("temperatures", self.temperatures), ("widths", self.widths)):
            if axis.ndim != 1 or not len(axis) or not np.all(np.diff(axis) > 0):
                raise PassiveError(f"{path}: {name} is not a rising list")
        grid = (len(self.corners), len(self.temperatures))
        self.tables = {name: _shape(path, arrays, name, grid + (len(self.widths),)) for name in TABLES}
        self.tables.update({name: _shape(path, arrays, name, grid) for name in MIM_TABLES})
        if not np.all(self.tables["rsq"] > 0) or not np.all(self.tables["mim_ca"] > 0):
            raise PassiveError(f"{path}: rsq or mim_ca holds values that are not positive")
        self.geometry = {name: _shape(path, arrays, name, (len(SIDES),)) for name in GEOMETRY}
        self.geometry.update({name: _shape(path, arrays, name, ()) for name in COEFFICIENTS})

    def _corner(self, corner):
        if corner not in self.corners:
            raise PassiveError(f"{self.path}: unknown corner '{corner}', not one of {', '.join(self.corners)}")
        return self.corners.index(corner)

    def _interpolate(self, table, corner, temp, column=None):
        row = table[self._corner(corner)]
        temp = _number(self.path, "temperature", temp)
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low <= temp <= high:
            raise PassiveError(f"{self.path}: no table at {temp:g} C, only from {low:g} to {high:g} C")
        values = row if column is None else row[:, column]
        return float(np.interp(temp, self.temperatures, values))

    def _width(self, width):
        width = _number(self.path, "width", width)
        match = np.flatnonzero(np.isclose(self.widths, width, rtol=0, atol=1e-6))
        if not match.size:
            raise PassiveError(f"{self.path}: width {width:g} um is not one the kit offers, "
                               f"{_listed(self.widths)} um")
        return int(match[0])

    def sheet(self, corner, temp, width):
        column = self._width(width)
        return tuple(self._interpolate(self.tables[name], corner, temp, column) for name in TABLES)

    def resistance(self, corner, temp, width, length):
        rsq, rend = self.sheet(corner, temp, width)
        length = _number(self.path, "length", length)
        if length <= 0:
            raise PassiveError(f"{self.path}: length {length:g} um is not positive")
        return 2 * rend + rsq * length / self.widths[self._width(width)]

    def _size(self, width, length):
        low, high = MIM_RANGE
        sizes = []
        for name, value in (("w", width), ("l", length)):
            value = _number(self.path, name, value)
            if not low <= value <= high:
                raise PassiveError(f"{self.path}: mim {name} {value:g} um is outside {low:g} to {high:g} um")
            sizes.append(value)
        return sizes

    def mim(self, corner, temp):
        return {name: self._interpolate(self.tables[name], corner, temp) for name in MIM_TABLES}

    def capacitance(self, corner, temp, width, length):
        width, length = self._size(width, length)
        terms = self.mim(corner, temp)
        return terms["mim_ca"] * width * length + terms["mim_cp"] * 2 * (width + length) + terms["mim_c0"]

    def mim_parasitics(self, width, length):
        width, length = self._size(width, length)
        return parasitics(self.geometry, width, length)


# check of the model against an extracted ccomp

def read_params(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PassiveError(f"{path}: unreadable ({error})") from None
    words = re.sub(r"#.*$", "", text, flags=re.MULTILINE).split()
    if len(words) % 2:
        raise PassiveError(f"{path}: not a list of names and values")
    params = dict(zip(words[::2], words[1::2]))
    try:
        values = {name: float(params[name]) for name in ("w", "l", "count")}
    except KeyError as error:
        raise PassiveError(f"{path}: no {error.args[0]}") from None
    except ValueError:
        raise PassiveError(f"{path}: w, l or count is not a number") from None
    if values["count"] < 1 or values["count"] != int(values["count"]):
        raise PassiveError(f"{path}: count {values['count']:g} is not a whole number of mims")
    return values


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_netlist(path, cell="ccomp"):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PassiveError(f"{path}: unreadable ({error})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    ports = body = None
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, body = words[2:], []
        elif words[0].lower() == ".ends" and body is not None:
            break
        elif body is not None:
            body.append((number, words))
    else:
        raise PassiveError(f"{path}: no subcircuit {cell} with its .ends")

    substrate = {"0"}
    capacitors, mims = [], []
    for number, words in body:
        name = words[0].lower()
        if name == "rsubstrate" and len(words) > 1:
            substrate.add(words[1])
        elif name.startswith("x") and MIM in words:
            sizes = dict(re.findall(r"(\w+)=([^\s]+)", " ".join(words).lower()))
            try:
                mims.append((words[1], words[2], spice_number(sizes["w"]), spice_number(sizes["l"])))
            except (KeyError, ValueError, IndexError):
                raise PassiveError(f"{path}:{number}: no w and l in '{' '.join(words)}'") from None
        elif name.startswith("c"):
            try:
                if not name.startswith("cw") or len(words) != 4:
                    raise ValueError
                value = spice_number(words[3])
            except ValueError:
                raise PassiveError(f"{path}:{number}: cannot read '{' '.join(words)}' as a wiring capacitor "
                                   f"Cw node node value") from None
            capacitors.append((number, words[0], words[1], words[2], value))

    couplings = {}
    for number, name, first, second, value in capacitors:
        nodes = []
        for node in (first, second):
            if node in substrate:
                nodes.append("substrate")
            elif node in ports:
                nodes.append(node)
            else:
                raise PassiveError(f"{path}:{number}: {name} joins {node}, neither a port of {cell} nor the substrate")
        key = tuple(sorted(nodes))
        couplings[key] = couplings.get(key, 0.0) + value
    return {"ports": ports, "couplings": couplings, "mims": mims}


def _report_figure(path, name):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PassiveError(f"{path}: no sign-off report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PassiveError(f"{path}: unreadable ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    value = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"{path}: no figure {name}")
    return float(value)


def compare(report, netlist, tables, params):
    total = _report_figure(report, "ccomp.wiring_fF")
    size = read_params(params)
    extracted = read_netlist(netlist)
    couplings = extracted["couplings"]

    wiring = sum(couplings.values()) * 1e15
    if not math.isclose(wiring, total, rel_tol=1e-3, abs_tol=0.01):
        raise PassiveError(f"{netlist}: wiring adds up to {wiring:.2f} fF, but {report} gives ccomp.wiring_fF "
                           f"{total:.2f} fF")
    sizes = [(width, length) for *_, width, length in extracted["mims"]]
    if not sizes or any(not math.isclose(width, size["w"], abs_tol=0.005)
                        or not math.isclose(length, size["l"], abs_tol=0.005) for width, length in sizes):
        found = ", ".join(f"{width:g} x {length:g}" for width, length in sizes) or "none"
        raise PassiveError(f"{netlist}: mims of {found} um, not of {size['w']:g} x {size['l']:g} um as in {params}")

    # each capacitor is an array of count mims in parallel, so a pair of nets carries count times the model
    model = Passives(tables).mim_parasitics(size["w"], size["l"])
    plates = {}
    for top, bottom, *_ in extracted["mims"]:
        plates[(top, bottom)] = plates.get((top, bottom), 0) + 1
    for (top, bottom), found in sorted(plates.items(), key=lambda plate: plate[0][1]):
        if found != size["count"]:
            raise PassiveError(f"{netlist}: {found} mims from {top} to {bottom}, not {size['count']:g} as in {params}")
    rows = []
    for top, bottom in sorted(plates, key=lambda plate: plate[1]):
        count = plates[(top, bottom)]
        for label, key, value in ((f"{top}-{bottom} coupling", tuple(sorted((top, bottom))),
                                   count * model["top_bottom"]),
                                  (f"{bottom} to substrate", tuple(sorted((bottom, "substrate"))),
                                   count * model["bottom_substrate"])):
            if not couplings.get(key, 0) > 0:
                raise PassiveError(f"{netlist}: no Cw for {label}")
            rows.append((label, value, couplings[key], value / couplings[key]))
    return rows


def verdict(rows):
    off = [row for row in rows if not 1 / FACTOR <= row[3] <= FACTOR]
    if off:
        label, model, extracted, ratio = max(off, key=lambda row: max(row[3], 1 / row[3]))
        raise PassiveError(f"{label} of the model, {model * 1e15:.2f} fF, is {ratio:.3f} times the extraction, "
                           f"{extracted * 1e15:.2f} fF, past the factor {FACTOR:g}")


def check_extraction(report, netlist, tables, params="layout/params/ccomp.tcl"):
    rows = compare(report, netlist, tables, params)
    verdict(rows)
    return rows


def _table(rows):
    lines = [f"{'figure':<24} {'model fF':>9} {'extracted fF':>13} {'ratio':>7}"]
    lines += [f"{label:<24} {model * 1e15:9.2f} {extracted * 1e15:13.2f} {ratio:7.3f}"
              for label, model, extracted, ratio in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icepole.passives")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check-extraction", help="mim parasitics of the model against the extracted ccomp")
    check.add_argument("--report", default="build/signoff/opamp/report.json")
    check.add_argument("--netlist", default="build/signoff/opamp/netlists/ccomp.spice")
    check.add_argument("--tables", default="build/tables")
    check.add_argument("--params", default="layout/params/ccomp.tcl")
    args = parser.parse_args(argv)

    try:
        rows = compare(args.report, args.netlist, args.tables, args.params)
        print(_table(rows))
        verdict(rows)
    except PassiveError as error:
        print(f"check-extraction: {error}", file=sys.stderr)
        return 1
    print(f"check-extraction: every figure within a factor {FACTOR:g} of the extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
