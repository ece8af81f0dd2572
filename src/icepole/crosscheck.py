import math
import re
from pathlib import Path
from typing import NamedTuple

from icepole import characterise, files
from icepole.characterise import CharacteriseError
from icepole.schema import KINDS

FIGURES = ("id", "gm", "vgs")
FIELDS = FIGURES + ("vds", "vsb")
SIZE = ("kind", "w", "l", "nf")
TOLERANCE = 0.03
SWEEP = 0.3
STEP = 0.001
INSTANCE = 0
PRINTED = re.compile(r"^crosscheck (\w+) (.*)$", re.MULTILINE)


class CrossCheckError(Exception):
    pass


class Row(NamedTuple):
    figure: str
    sizing: float
    simulated: float
    ratio: float
    ok: bool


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
    size = {"kind": kind}
    for key in ("w", "l", "nf"):
        size[key] = _number(where, entry, key)
        if size[key] <= 0:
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


def record_of(sizing, device, corner):
    entry = _member("sizing", _member("sizing", sizing, "corners", "section"), corner, "corner")
    entry = _member(f"sizing corner {corner}", _member(f"sizing corner {corner}", entry, "devices", "section"),
                    device, "device")
    where = f"sizing corner {corner} device {device}"
    record = {key: _number(where, entry, key) for key in FIELDS}
    for key in ("id", "gm", "vgs", "vds"):
        if record[key] <= 0:
            raise CrossCheckError(f"{where}: {key} {record[key]:g} is not positive")
    if record["vsb"] < 0:
        raise CrossCheckError(f"{where}: vsb {record['vsb']:g} is negative")
    return record


# deck

def deck(record, size, process, temp, library):
    kind = size["kind"]
    sign = KINDS[kind]
    vector = characterise.device(kind, INSTANCE)
    low, high = max(record["vgs"] - SWEEP, 0.0), record["vgs"] + SWEEP
    lines = [
        f"* cross-check of {kind} w={size['w']:g} l={size['l']:g} nf={size['nf']} at {process}, {temp:g} C",
        f'.lib "{library}" {process}',
        f".temp {temp:g}",
        f"vg g 0 dc {sign * record['vgs']:.6g}",
        f"vd d 0 dc {sign * record['vds']:.6g}",
        f"vb b 0 dc {-sign * record['vsb']:.6g}",
        f"xl{INSTANCE} d g 0 b sky130_fd_pr__{kind} w={size['w']:g} l={size['l']:g} nf={size['nf']}",
        ".control",
        f"save {vector}[id] {vector}[gm]",
        "op",
        f"let current = abs({vector}[id])",
        f"let transconductance = abs({vector}[gm])",
        'echo "crosscheck id $&current"',
        'echo "crosscheck gm $&transconductance"',
        f"dc vg {sign * low:.6g} {sign * high:.6g} {sign * STEP:g}",
        f"let current = abs({vector}[id])",
        f"meas dc vgsmatch when current={record['id']:.6e}",
        "let gate = abs(vgsmatch)",
        'echo "crosscheck vgs $&gate"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, where):
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise CrossCheckError(f"{where}: {name} printed twice")
        found[name] = value.strip()
    values = {}
    for name in FIGURES:
        if name not in found:
            raise CrossCheckError(f"{where}: no printed {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise CrossCheckError(f"{where}: printed {name} {found[name]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CrossCheckError(f"{where}: printed {name} {found[name]!r} is not a positive number")
        values[name] = value
    return values


def simulate(sizing, device, corner, folder):
    size = size_of(sizing, device)
    process, temp = corner_of(sizing, corner)
    record = record_of(sizing, device, corner)
    try:
        text = deck(record, size, process, temp, characterise.models())
        folder = characterise.run_ngspice(folder, text)
    except CharacteriseError as error:
        raise CrossCheckError(f"{device} at {corner}: {error}") from None
    log = Path(folder) / "ngspice.log"
    return parse(log.read_text(errors="replace"), f"{device} at {corner}, {log}")


# comparison

def compare(sizing, device, corner, simulated, tolerance=TOLERANCE):
    size_of(sizing, device)
    corner_of(sizing, corner)
    record = record_of(sizing, device, corner)
    rows = []
    for name in FIGURES:
        value = _number(f"simulation of {device} at {corner}", simulated, name)
        if value <= 0:
            raise CrossCheckError(f"simulation of {device} at {corner}: {name} {value:g} is not positive")
        ratio = value / record[name]
        rows.append(Row(name, record[name], value, ratio, abs(ratio - 1) <= tolerance))
    return rows


def verdict(rows):
    if not rows:
        raise CrossCheckError("no figures to judge")
    return all(row.ok for row in rows)


def lines(rows):
    return [f"{row.figure:4} {row.sizing:12.5g} {row.simulated:12.5g} {row.ratio:8.4f} {'ok' if row.ok else 'FAIL'}"
            for row in rows]
