import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from icepole import characterise, files, raw
from icepole.characterise import CharacteriseError
from icepole.check import LEAK_SHARE
from icepole.circuit import DEVICES, STARTUP
from icepole.raw import RawError
from icepole.schema import KINDS

FIGURES = ("id", "gm", "vgs")
FIELDS = FIGURES + ("vds", "vsb")
LAYOUT = ("w", "l", "nf", "ad", "as", "pd", "ps")
TOLERANCE = 0.03
CONDUCTANCE_TOLERANCE = 0.05
SWEEP = 0.3
STEP = 0.001
DRAIN_STEP = 0.001
PARAMETERS = ("id", "isub", "gm", "gds", "vth")

# every device that carries bias or signal current; the start-up devices are held by rules of their own
HELD = tuple(name for name in DEVICES if name not in STARTUP)
PULL_UP, INJECTOR, HOLDER = "MS1", "MS2", "MS3"

OP = "op.raw"
SHIFT = "shift.raw"
DRAIN = "drain.raw"
OP_PLOT = "Operating Point"
DC_PLOT = "DC transfer characteristic"
SWEPT = "v(v-sweep)"


class CrossCheckError(Exception):
    pass


class Row(NamedTuple):
    figure: str
    sizing: float
    simulated: float
    ratio: float
    ok: bool


class Limit(NamedTuple):
    figure: str
    simulated: float
    bound: float
    ok: bool


@dataclass
class Simulation:
    corner: str
    sizes: dict
    records: dict
    refused: dict
    op: raw.Plot
    shift: raw.Plot = None
    feed: float = None


def read(path):
    return files.read_object(path, CrossCheckError)


# sizing entries

def _number(where, table, key):
    if key not in table:
        raise CrossCheckError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossCheckError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _member(where, table, key, what):
    inside = table.get(key) if isinstance(table, dict) else None
    if not isinstance(inside, dict):
        raise CrossCheckError(f"{where}: no {what} {key}")
    return inside


def size_of(sizing, device):
    entry = _member("sizing", _member("sizing", sizing, "devices", "section"), device, "device")
    where = f"sizing device {device}"
    kind = entry.get("kind")
    if kind not in KINDS:
        raise CrossCheckError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")
    if device in DEVICES and kind != DEVICES[device][0]:
        raise CrossCheckError(f"{where}: kind {kind} is not {DEVICES[device][0]}")
    size = {"kind": kind}
    for key in LAYOUT:
        size[key] = _number(where, entry, key)
        if size[key] < 0 or (key in ("w", "l", "nf") and size[key] == 0):
            raise CrossCheckError(f"{where}: {key} {size[key]:g} is not positive")
    if size["nf"] != int(size["nf"]):
        raise CrossCheckError(f"{where}: nf {size['nf']:g} is not a whole number")
    size["nf"] = int(size["nf"])
    return size


def corner_of(sizing, corner):
    entry = _member("sizing", _member("sizing", sizing, "corners", "section"), corner, "corner")
    where = f"sizing corner {corner}"
    process = entry.get("process")
    if not isinstance(process, str) or not process:
        raise CrossCheckError(f"{where}: no process")
    return process, _number(where, entry, "temp")


def _entry(sizing, device, corner):
    entry = _member("sizing", _member("sizing", sizing, "corners", "section"), corner, "corner")
    return _member(f"sizing corner {corner}", _member(f"sizing corner {corner}", entry, "devices", "section"),
                   device, "device")


def record_of(sizing, device, corner):
    entry = _entry(sizing, device, corner)
    where = f"sizing corner {corner} device {device}"
    record = {key: _number(where, entry, key) for key in FIELDS}

    # the injector is off, with its gate below its source and a leak for its current
    for key in ("vds",) if device == INJECTOR else ("id", "gm", "vgs", "vds"):
        if record[key] <= 0:
            raise CrossCheckError(f"{where}: {key} {record[key]:g} is not positive")
    if record["vsb"] < 0:
        raise CrossCheckError(f"{where}: vsb {record['vsb']:g} is negative")
    return record


# deck

def vector(device, kind, figure):
    return f"@m.x{device.lower()}.msky130_fd_pr__{kind}[{figure}]"


def terminal(device):
    return f"i(vd_{device.lower()})"


def drain_node(device):
    return f"v(d_{device.lower()})"


def _device(device, size, record, reference):
    sign, node = KINDS[size["kind"]], device.lower()
    lines = [f"vg_{node} g_{node} {reference} dc {sign * record['vgs']:.9g}"]
    if "feed" in record:
        lines.append(f"if_{node} 0 d_{node} dc {record['feed']:.9g}")
    else:
        lines.append(f"vd_{node} d_{node} 0 dc {sign * record['vds']:.9g}")
    lines += [
        f"vb_{node} b_{node} 0 dc {-sign * record['vsb'] + 0.0:.9g}",
        f"x{node} d_{node} g_{node} 0 b_{node} sky130_fd_pr__{size['kind']} "
        + " ".join(f"{key}={size[key]:.9g}" for key in LAYOUT),
    ]
    return lines


def deck(sizes, records, process, temp, library, title):
    """every device alone at its record; the gates of the held devices ride on one swept shift of vgs"""
    lines = [
        f"* {title}, {process}, {temp:g} C",
        f'.lib "{library}" {process}',
        f".temp {temp:g}",
        "vshift shift 0 dc 0",
        "eshift unshift 0 shift 0 -1",
    ]
    for device, size in sizes.items():
        reference = ("shift" if KINDS[size["kind"]] > 0 else "unshift") if device in HELD else "0"
        lines += _device(device, size, records[device], reference)

    saved = []
    for device, size in sizes.items():
        if "feed" in records[device]:
            saved.append(drain_node(device))
        else:
            saved.append(terminal(device))
        saved += [vector(device, size["kind"], figure) for figure in PARAMETERS]
    held = [terminal(device) for device in sizes if device in HELD]
    lines += [".control", "set filetype=binary", "save " + " ".join(saved), "op", f"write {OP}"]
    if held:
        lines += ["delete all", "save " + " ".join(held), f"dc vshift {-SWEEP:g} {SWEEP:g} {STEP:g}",
                  f"write {SHIFT}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(device, size, record, process, temp, library):
    sign, node = KINDS[size["kind"]], device.lower()
    low, high = (sign * (record["vds"] + step * DRAIN_STEP) for step in (-1, 1))
    lines = [
        f"* drain conductance of {device} alone at its record, {process}, {temp:g} C",
        f'.lib "{library}" {process}',
        f".temp {temp:g}",
    ]
    lines += _device(device, size, record, "0")
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join([terminal(device)] + [vector(device, size["kind"], figure) for figure in PARAMETERS]),
        f"dc vd_{node} {low:.9g} {high:.9g} {sign * DRAIN_STEP:g}",
        f"write {DRAIN}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# output

def plot_of(path, name, where):
    try:
        plots = raw.read(path)
    except RawError as error:
        raise CrossCheckError(f"{where}: {error}") from None
    if len(plots) != 1 or plots[0].name != name:
        found = ", ".join(repr(plot.name) for plot in plots)
        raise CrossCheckError(f"{where}: {Path(path).name} holds {found}, not one '{name}' plot")
    return plots[0]


def values_of(plot, name, where, points=None):
    try:
        values = np.real(plot[name])
    except RawError:
        raise CrossCheckError(f"{where}: no vector {name}") from None
    if points is not None and len(values) != points:
        raise CrossCheckError(f"{where}: {name} has {len(values)} points, not {points}")
    if not np.all(np.isfinite(values)):
        raise CrossCheckError(f"{where}: {name} is not finite")
    return values


def _value(plot, name, where):
    return float(values_of(plot, name, where, 1)[0])


def shift_axis():
    return np.linspace(-SWEEP, SWEEP, int(round(2 * SWEEP / STEP)) + 1)


def matched_vgs(shift, current, record):
    """vgs at which the current reaches the record's, from the first crossing of the sweep, or the reason"""
    target = record["id"]
    above = current >= target
    if above[0]:
        return None, f"{current[0]:.4g} A at vgs {record['vgs'] + shift[0]:.4g} V is already past {target:.4g} A"
    if not above.any():
        return None, f"{target:.4g} A is not reached up to vgs {record['vgs'] + shift[-1]:.4g} V"
    index = int(np.argmax(above))
    fraction = (target - current[index - 1]) / (current[index] - current[index - 1])
    return float(record["vgs"] + shift[index - 1] + fraction * (shift[index] - shift[index - 1])), None


def figures(simulation, device):
    """terminal current, gm and matched vgs of one device of a run, with the channel's id, isub, gds and vth"""
    where = f"simulation of {device} at {simulation.corner}"
    if device in simulation.refused:
        raise CrossCheckError(simulation.refused[device])
    if device not in simulation.sizes:
        raise CrossCheckError(f"{where}: not in the deck")
    kind, record = simulation.sizes[device]["kind"], simulation.records[device]
    sign = KINDS[kind]

    # the tables hold the drain's terminal current, channel and isub, so the drain source's current is the one
    # compared; it also carries the drain junction's leak, which the tables' devices lack
    values = {}
    if "feed" in record:
        values["drain"] = sign * _value(simulation.op, drain_node(device), where)
    else:
        values["id"] = -sign * _value(simulation.op, terminal(device), where)
    for figure in PARAMETERS:
        values["channel" if figure == "id" else figure] = abs(_value(simulation.op, vector(device, kind, figure),
                                                                     where))
    if device in HELD:
        if simulation.shift is None:
            raise CrossCheckError(f"{where}: no vgs sweep")
        shift = values_of(simulation.shift, SWEPT, where)
        if len(shift) != len(shift_axis()) or not np.allclose(shift, shift_axis(), atol=1e-9):
            raise CrossCheckError(f"{where}: the sweep is not {-SWEEP:g} to {SWEEP:g} V in {STEP:g} V steps")
        current = -sign * values_of(simulation.shift, terminal(device), where, len(shift))
        vgs, reason = matched_vgs(shift, current, record)
        if reason is None:
            values["vgs"] = vgs
        else:
            values["missing"] = {"vgs": reason}
    return values


def simulate_corner(sizing, corner, folder, devices=HELD + STARTUP):
    """every named device alone at its own size and the sizing's bias, in one ngspice run"""
    process, temp = corner_of(sizing, corner)
    sizes, records, refused = {}, {}, {}
    for device in devices:
        try:
            sizes[device], records[device] = size_of(sizing, device), record_of(sizing, device, corner)
        except CrossCheckError as error:
            refused[device] = str(error)

    # the holder sinks the pull-up's current, and its drain is the start-up node
    feed = None
    if HOLDER in sizes:
        try:
            feed = record_of(sizing, PULL_UP, corner)["id"]
            records[HOLDER] = dict(records[HOLDER], feed=feed)
        except CrossCheckError as error:
            refused[HOLDER] = f"{HOLDER} is fed by {PULL_UP}'s current: {error}"
            del sizes[HOLDER], records[HOLDER]
    if not sizes:
        raise CrossCheckError("; ".join(refused.values()) or f"no devices to simulate at {corner}")

    title = f"devices of opamp alone at the sizing's bias at {corner}"
    try:
        folder = characterise.run_ngspice(folder, deck(sizes, records, process, temp, characterise.models(),
                                                       title))
    except CharacteriseError as error:
        raise CrossCheckError(f"{corner}: {error}") from None
    folder = Path(folder)
    op = plot_of(folder / OP, OP_PLOT, f"{corner}, {folder / OP}")
    shift = None
    if any(device in HELD for device in sizes):
        shift = plot_of(folder / SHIFT, DC_PLOT, f"{corner}, {folder / SHIFT}")
    return Simulation(corner, sizes, records, refused, op, shift, feed)


def simulate(sizing, device, corner, folder):
    return figures(simulate_corner(sizing, corner, folder, (device,)), device)


def conductance(sizing, device, corner, folder):
    """the drain's terminal conductance, d(id + isub)/dvds over two points DRAIN_STEP either side of the record"""
    size = size_of(sizing, device)
    process, temp = corner_of(sizing, corner)
    record = record_of(sizing, device, corner)
    try:
        text = drain_deck(device, size, record, process, temp, characterise.models())
        folder = Path(characterise.run_ngspice(folder, text))
    except CharacteriseError as error:
        raise CrossCheckError(f"{device} at {corner}: {error}") from None
    where = f"{device} at {corner}, {folder / DRAIN}"
    return conductance_of(plot_of(folder / DRAIN, DC_PLOT, where), size["kind"], record, device, where)


def conductance_of(plot, kind, record, device, where):
    sign = KINDS[kind]
    drain = np.abs(values_of(plot, SWEPT, where, 3))
    expected = record["vds"] + DRAIN_STEP * np.array([-1.0, 0.0, 1.0])
    if not np.allclose(drain, expected, rtol=0, atol=1e-9):
        raise CrossCheckError(f"{where}: swept vds {', '.join(f'{value:.6g}' for value in drain)} V, not "
                              f"{', '.join(f'{value:.6g}' for value in expected)} V")
    current = -sign * values_of(plot, terminal(device), where, 3)
    substrate = np.abs(values_of(plot, vector(device, kind, "isub"), where, 3))
    span = drain[2] - drain[0]
    return {
        "gds": float((current[2] - current[0]) / span),
        "channel": abs(float(values_of(plot, vector(device, kind, "gds"), where, 3)[1])),
        "substrate": float((substrate[2] - substrate[0]) / span),
        "id": float(current[1]),
    }


# comparison

def compare(sizing, device, corner, simulated, tolerance=TOLERANCE):
    size_of(sizing, device)
    corner_of(sizing, corner)
    record = record_of(sizing, device, corner)
    rows = []
    where = f"simulation of {device} at {corner}"
    for name in FIGURES:
        if name not in simulated:
            reason = (simulated.get("missing") or {}).get(name)
            raise CrossCheckError(f"{where}: no {name}" + (f", {reason}" if reason else ""))
        value = _number(where, simulated, name)
        if value <= 0:
            raise CrossCheckError(f"{where}: {name} {value:g} is not positive")
        ratio = value / record[name]
        rows.append(Row(name, record[name], value, ratio, abs(ratio - 1) <= tolerance))
    return rows


def compare_conductance(sizing, device, corner, simulated, tolerance=CONDUCTANCE_TOLERANCE):
    where = f"sizing corner {corner} device {device}"
    predicted = _number(where, _entry(sizing, device, corner), "gds")
    if predicted <= 0:
        raise CrossCheckError(f"{where}: gds {predicted:g} is not positive")
    value = _number(f"simulation of {device} at {corner}", simulated, "gds")
    ratio = value / predicted
    return [Row("gds", predicted, value, ratio, abs(ratio - 1) <= tolerance)]


def startup(sizing, device, corner, simulation, tolerance=TOLERANCE):
    """the pull-up by its current, the injector by its leak against check's share of the pull-up's current, and
    the holder by the injector's gate staying below its threshold"""
    record = record_of(sizing, device, corner)
    values = figures(simulation, device)
    where = f"simulation of {device} at {corner}"
    if device == PULL_UP:
        current = _number(where, values, "id")
        ratio = current / record["id"]
        return [Row("id", record["id"], current, ratio, abs(ratio - 1) <= tolerance)]
    if device == INJECTOR:
        leak = abs(_number(where, values, "id"))
        bound = LEAK_SHARE * record_of(sizing, PULL_UP, corner)["id"]
        return [Limit("leak", leak, bound, leak <= bound)]
    if device == HOLDER:
        # the holder's gate is vbn, the injector's source
        gate = _number(where, values, "drain") - record["vgs"]
        threshold = _number(f"simulation of {INJECTOR} at {corner}", figures(simulation, INJECTOR), "vth")
        return [Limit("gate", gate, threshold, gate < threshold)]
    raise CrossCheckError(f"{device} is not a start-up device")


def verdict(rows):
    if not rows:
        raise CrossCheckError("no figures to judge")
    return all(row.ok for row in rows)


def lines(rows):
    shown = []
    for row in rows:
        mark = "ok" if row.ok else "FAIL"
        if isinstance(row, Limit):
            shown.append(f"{row.figure:4} {row.simulated:12.5g} below {row.bound:12.5g} {mark}")
        else:
            shown.append(f"{row.figure:4} {row.sizing:12.5g} {row.simulated:12.5g} {row.ratio:8.4f} {mark}")
    return shown
