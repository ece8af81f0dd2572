import math
from pathlib import Path

from icepole import characterise, check, circuit
from icepole.characterise import CharacteriseError
from icepole.check import CheckError
from icepole.schema import KINDS

DELTA = 0.005
PRINTED = "isolated.txt"
LAYOUT = ("w", "l", "nf", "ad", "as", "pd", "ps")
STEPS = {"up": 1, "down": -1}
STEPPED = ("id", "isub")
TERMINALS = ("d", "g", "s", "b")
# the intrinsic charge derivatives dQx/dVy that the characterisation does not keep
MATRIX = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS
               if f"c{row}{column}" not in characterise.PARAMETERS)
PRINTED_AT_BIAS = characterise.PARAMETERS + MATRIX + ("isub",)
FIGURES = PRINTED_AT_BIAS + tuple(f"{figure}_step_{step}" for step in STEPS for figure in STEPPED)
BIAS = ("vgs", "vds", "vsb")


class IsolatedError(Exception):
    pass


# sizing entries

def _number(where, table, key):
    if not isinstance(table, dict) or key not in table:
        raise IsolatedError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise IsolatedError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def names_of(sizing):
    """every device of opamp and the sizing's bypass devices"""
    devices = sizing.get("devices") if isinstance(sizing, dict) else None
    if not isinstance(devices, dict):
        raise IsolatedError("sizing: no devices")
    return tuple(circuit.DEVICES) + tuple(name for name in circuit.BYPASS if name in devices)


def size_of(sizing, name):
    devices = sizing.get("devices") if isinstance(sizing, dict) else None
    if not isinstance(devices, dict) or not isinstance(devices.get(name), dict):
        raise IsolatedError(f"sizing: no device {name}")
    entry = devices[name]
    where = f"sizing device {name}"
    try:
        kind = circuit.terminals(name)[0]
    except circuit.CircuitError as error:
        raise IsolatedError(str(error)) from None
    if entry.get("kind") != kind:
        raise IsolatedError(f"{where}: kind {entry.get('kind')!r} is not {kind}")
    size = {"kind": kind}
    for key in LAYOUT:
        size[key] = _number(where, entry, key)
        if size[key] < 0 or (key in ("w", "l", "nf") and size[key] == 0):
            raise IsolatedError(f"{where}: {key} {size[key]:g} is out of range")
    if size["nf"] != int(size["nf"]):
        raise IsolatedError(f"{where}: nf {size['nf']:g} is not a whole number")
    size["nf"] = int(size["nf"])
    return size


def corner_of(sizing, name):
    corners = sizing.get("corners") if isinstance(sizing, dict) else None
    if not isinstance(corners, dict) or not isinstance(corners.get(name), dict):
        raise IsolatedError(f"sizing: no corner {name}")
    process = corners[name].get("process")
    if not isinstance(process, str) or not process:
        raise IsolatedError(f"sizing corner {name}: no process")
    return process, _number(f"sizing corner {name}", corners[name], "temp")


# bias from the run's nodes; a bypass device's gate sits on its line and the rest on its rail

def biases(nodes, names=tuple(circuit.DEVICES)):
    found = {}
    for name in names:
        try:
            kind, *terminals = circuit.terminals(name)
        except circuit.CircuitError as error:
            raise IsolatedError(str(error)) from None
        missing = [node for node in terminals if node not in nodes]
        if missing:
            raise IsolatedError(f"{name}: no node {missing[0]} in the run")
        found[name] = dict(zip(BIAS, circuit.magnitudes(kind, *(nodes[node] for node in terminals))))
    return found


# deck

def vector(name, kind, figure):
    return f"@m.x{name.lower()}.msky130_fd_pr__{kind}[{figure}]"


def _printed(name, figure, expression):
    return [f"let value = {expression}", f'echo "isolated {name} {figure} $&value" >> {PRINTED}', "unlet value"]


def deck(bias, sizes, process, temp, library):
    lines = [
        f"* devices of opamp and its bypass devices alone at their bias in the circuit, {process}, {temp:g} C",
        f'.lib "{library}" {process}',
        f".temp {temp:g}",
    ]
    for name, size in sizes.items():
        sign, point, node = KINDS[size["kind"]], bias[name], name.lower()
        lines += [
            f"vg_{node} g_{node} 0 dc {sign * point['vgs']:.9g}",
            f"vd_{node} d_{node} 0 dc {sign * point['vds']:.9g}",
            f"vb_{node} b_{node} 0 dc {-sign * point['vsb']:.9g}",
            f"x{node} d_{node} g_{node} 0 b_{node} sky130_fd_pr__{size['kind']} "
            + " ".join(f"{key}={size[key]:.9g}" for key in LAYOUT),
        ]

    # bias op; its currents are kept in the constant plot, which the later plots still see
    lines += [".control", "op", "setplot const"]
    for name, size in sizes.items():
        for figure in PRINTED_AT_BIAS:
            lines += _printed(name, figure, vector(name, size["kind"], figure))
        for figure in STEPPED:
            lines.append(f"let base_{name.lower()}_{figure} = {vector(name, size['kind'], figure)}")

    # drain steps in the magnitude of vds; each prints its change from the bias op, because echo keeps
    # six digits, too few for the difference of two currents of a long device
    for step, direction in STEPS.items():
        for name, size in sizes.items():
            drain = KINDS[size["kind"]] * (bias[name]["vds"] + direction * DELTA)
            lines.append(f"alter vd_{name.lower()} dc = {drain:.9g}")
        lines.append("op")
        for name, size in sizes.items():
            for figure in STEPPED:
                lines += _printed(name, f"{figure}_step_{step}",
                                  f"{vector(name, size['kind'], figure)} - base_{name.lower()}_{figure}")
    lines += [f'echo "end" >> {PRINTED}', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# output

def parse(text, where, names=tuple(circuit.DEVICES)):
    found = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        words = line.split()
        if ended:
            raise IsolatedError(f"{at}: {line!r} after the end line")
        if words == ["end"]:
            ended = True
            continue
        if len(words) != 4 or words[0] != "isolated":
            raise IsolatedError(f"{at}: unparsed line {line!r}")
        _, name, figure, shown = words
        if name not in names:
            raise IsolatedError(f"{at}: {name} is not a device of the deck")
        if figure not in FIGURES:
            raise IsolatedError(f"{at}: {figure} is not a figure of the deck")
        figures = found.setdefault(name, {})
        if figure in figures:
            raise IsolatedError(f"{at}: {name} {figure} printed twice")
        try:
            value = float(shown)
        except ValueError:
            raise IsolatedError(f"{at}: {name} {figure} {shown!r} is not a number") from None
        if not math.isfinite(value):
            raise IsolatedError(f"{at}: {name} {figure} {shown!r} is not a number")
        figures[figure] = value
    if not ended:
        raise IsolatedError(f"{where}: no end line, the run was cut short")
    for name in names:
        if name not in found:
            raise IsolatedError(f"{where}: no device {name}")
        for figure in FIGURES:
            if figure not in found[name]:
                raise IsolatedError(f"{where}: device {name} has no {figure}")
    return found


def totals(raw):
    """the printed figures of one device as the characterisation keeps them, with the drain's conductances"""
    rise = {figure: raw[f"{figure}_step_up"] - raw[f"{figure}_step_down"] for figure in STEPPED}
    return {
        "id": raw["id"], "isub": raw["isub"], "gm": raw["gm"], "gds": raw["gds"], "gmbs": raw["gmbs"],
        "gds_channel": rise["id"] / (2 * DELTA),
        "gds_terminal": (rise["id"] + rise["isub"]) / (2 * DELTA),
        "vth": abs(raw["vth"]), "vdsat": abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "css": raw["css"] + raw["cgso"] + raw["capbs"],
        "capbd": raw["capbd"], "capbs": raw["capbs"], "cgso": raw["cgso"], "cgdo": raw["cgdo"], "cgbo": raw["cgbo"],
        "matrix": {f"{row}{column}": raw[f"c{row}{column}"] for row in TERMINALS for column in TERMINALS},
    }


def run(sizing, run_folder, corner_name, out_folder):
    """every device of opamp and every bypass device of the sizing alone at the bias of the operating-point run of
    one corner"""
    try:
        simulated = check.read_run(run_folder, check.sizing_corner(sizing, corner_name))
    except CheckError as error:
        raise IsolatedError(str(error)) from None
    process, temp = corner_of(sizing, corner_name)
    names = names_of(sizing)
    sizes = {name: size_of(sizing, name) for name in names}
    bias = biases(simulated.nodes, names)

    folder = Path(out_folder) / corner_name
    try:
        characterise.run_ngspice(folder, deck(bias, sizes, process, temp, characterise.models()))
    except CharacteriseError as error:
        raise IsolatedError(f"{corner_name}: {error}") from None
    path = folder / PRINTED
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise IsolatedError(f"{corner_name}: no {PRINTED} in {folder}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise IsolatedError(f"{corner_name}: {PRINTED} unreadable ({error})") from None
    printed = parse(text, f"{corner_name}, {path}", names)
    return {name: {**bias[name], **totals(printed[name])} for name in names}

