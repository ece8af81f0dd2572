import math
import tomllib
from dataclasses import dataclass


GROUPS = ("bias_p", "bias_n", "sink", "mirror", "cascode_n", "cascode_p", "floating", "output_p", "output_n")
STARTUP = ("startup_pull", "startup_inject", "startup_hold")
START = ("iref", "tail", "cascode_ratio", "output", "cc", "pair_l")


class SizeError(Exception):
    pass


# targets

@dataclass(frozen=True)
class Targets:
    phase_margin: tuple
    gain_margin: float
    ugf_ratio: float
    ugf_tolerance: float
    cascode_floor: float
    offset_ratio: float
    noise_ratio: float
    supply_ratio: float
    supply_corner: str
    step_top: float
    headroom: float
    passes: int
    design_corner: str
    start: dict
    groups: dict
    startup: dict
    path: str


def _number(where, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _section(path, document, name):
    value = document.get(name)
    if not isinstance(value, dict):
        raise SizeError(f"{path}: no [{name}] section")
    return value


def read_targets(path):
    try:
        with open(path, "rb") as stream:
            document = tomllib.load(stream)
    except FileNotFoundError:
        raise SizeError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: unreadable ({' '.join(str(error).split())})") from None

    loop = _section(path, document, "loop")
    rows = _section(path, document, "rows")
    headroom = _section(path, document, "headroom")
    passes = _section(path, document, "passes")
    start = _section(path, document, "start")
    devices = _section(path, document, "devices")

    window = loop.get("phase_margin")
    if not isinstance(window, list) or len(window) != 2:
        raise SizeError(f"{path}: [loop] phase_margin is not a pair of degrees")
    low, high = (_number(f"{path}: [loop]", {"phase_margin": value}, "phase_margin") for value in window)
    if low >= high:
        raise SizeError(f"{path}: [loop] phase_margin {low:g} is not below {high:g}")

    groups = {}
    for name in GROUPS:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: [devices] has no {name}")
        where = f"{path}: [devices] {name}"
        groups[name] = {key: _number(where, entry, key) for key in entry}
        if "gm_id" not in groups[name] or not ({"l", "l_max"} & set(groups[name])):
            raise SizeError(f"{where}: needs gm_id and l or l_max")
    startup = {}
    for name in STARTUP:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: [devices] has no {name}")
        startup[name] = {key: _number(f"{path}: [devices] {name}", entry, key) for key in entry}

    count = _number(f"{path}: [passes]", passes, "count")
    if count < 1 or count != int(count):
        raise SizeError(f"{path}: [passes] count {count:g} is not a positive whole number")
    corner = passes.get("design_corner")
    supply_corner = rows.get("supply_corner")
    for key, value in (("design_corner", corner), ("supply_corner", supply_corner)):
        if not isinstance(value, str) or not value:
            raise SizeError(f"{path}: no {key}")

    return Targets(
        phase_margin=(low, high), gain_margin=_number(f"{path}: [loop]", loop, "gain_margin"),
        ugf_ratio=_number(f"{path}: [loop]", loop, "ugf_ratio"),
        ugf_tolerance=_number(f"{path}: [loop]", loop, "ugf_tolerance"),
        cascode_floor=_number(f"{path}: [loop]", loop, "cascode_floor"),
        offset_ratio=_number(f"{path}: [rows]", rows, "offset_ratio"),
        noise_ratio=_number(f"{path}: [rows]", rows, "noise_ratio"),
        supply_ratio=_number(f"{path}: [rows]", rows, "supply_ratio"), supply_corner=supply_corner,
        step_top=_number(f"{path}: [rows]", rows, "slew_step_top"),
        headroom=_number(f"{path}: [headroom]", headroom, "margin"), passes=int(count), design_corner=corner,
        start={key: _number(f"{path}: [start]", start, key) for key in START},
        groups=groups, startup=startup, path=str(path))
