import csv
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from icepole import check, files
from icepole.check import CheckError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
ROW = "reference_current"
UNIT = "uA"
DEVICE = "MB1"
PROBE_CORNER = "tt"

SIZING_BOUND = 0.05
PROBE_BOUND = 0.01

SIZING = "sizing"
PROBE = "MB1 probe"


@dataclass
class Measured:
    current: float
    netlist: str


@dataclass
class Item:
    corner: str
    against: str
    simulated: float
    compared: float
    difference: float
    bound: float
    beyond: bool


# bench figures

def _fields(line):
    try:
        return next(csv.reader([line]), [])
    except csv.Error:
        return []


def read_values(path, corners):
    """the reference current of each corner in amperes, from the bias bench's values.csv"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such values file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    if not lines or _fields(lines[0]) != COLUMNS:
        raise CheckError(f"{path}: the first line is not {','.join(COLUMNS)}")

    found = {}
    for number, line in enumerate(lines[1:], 2):
        at = f"{path} line {number}"
        fields = _fields(line)
        if len(fields) != len(COLUMNS):
            raise CheckError(f"{at}: unparsed line {line!r}")
        row, where, value, unit, netlist = fields
        if row != ROW:
            continue
        if where not in corners:
            raise CheckError(f"{at}: {ROW} at {where!r}, which is not a corner of the sizing")
        if where in found:
            raise CheckError(f"{at}: {ROW} at {where} repeated")
        if unit != UNIT:
            raise CheckError(f"{at}: {ROW} at {where} in {unit!r}, not {UNIT}")
        if not netlist:
            raise CheckError(f"{at}: {ROW} at {where} names no netlist")
        found[where] = Measured(check._number(f"{at}, {ROW} at {where}", value) * 1e-6, netlist)

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CheckError(f"{path}: no {ROW} at {', '.join(missing)}")
    return found


# predictions

def predicted(sizing, corners):
    """MB1's current in the sizing at each corner, the left leg of the beta multiplier"""
    entries = check._section("sizing", sizing, "corners")
    found = {}
    for corner in corners:
        if corner not in entries:
            raise CheckError(f"sizing: no corner {corner}")
        where = f"sizing corner {corner}"
        current = check._entry(f"{where} currents", check._section(where, entries[corner], "currents"),
                               "mirror_left")
        if current <= 0:
            raise CheckError(f"{where} currents: mirror_left {current:g} is not positive")
        found[corner] = current
    return found


def probed(sizing, folder):
    """MB1's drain terminal current at tt in the operating-point bench's run folder"""
    run = check.read_run(folder, check.sizing_corner(sizing, PROBE_CORNER))
    current = run.current(DEVICE)
    if current <= 0:
        raise CheckError(f"run at {PROBE_CORNER}: {DEVICE} current {current:g} is not positive")
    return current


# comparison

def compare(corner, against, simulated, compared, bound):
    difference = simulated / compared - 1
    return Item(corner, against, simulated, compared, difference, bound, abs(difference) > bound)


def largest(items):
    """the item of largest difference either way, the first of equal ones"""
    return max(items, key=lambda item: abs(item.difference))


def check_bias(sizing, values_path, run_folder, corners=None):
    if corners is None:
        corners = list(check._section("sizing", sizing, "corners"))
    if PROBE_CORNER not in corners:
        raise CheckError(f"the corners {', '.join(corners)} leave out {PROBE_CORNER}, where MB1 is probed")
    predictions = predicted(sizing, corners)
    values = read_values(values_path, corners)
    probe = probed(sizing, run_folder)

    items = [compare(corner, SIZING, values[corner].current, predictions[corner], SIZING_BOUND)
             for corner in corners]
    items.append(compare(PROBE_CORNER, PROBE, values[PROBE_CORNER].current, probe, PROBE_BOUND))
    return items, {corner: values[corner].netlist for corner in corners}


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _row(item):
    return (item.corner, f"{item.simulated * 1e6:.4g}", f"{item.compared * 1e6:.4g}",
            f"{item.difference * 100:+.2f} %", "beyond" if item.beyond else "")


def miss_line(item):
    source = "the sizing's" if item.against == SIZING else f"{DEVICE}'s probe of"
    return (f"reference current at {item.corner}: {item.simulated * 1e6:.4g} uA, {item.difference * 100:+.2f} % "
            f"from {source} {item.compared * 1e6:.4g} uA, beyond {item.bound * 100:g} %")


def report_lines(items, netlists, sizing_path, values_path, run_path):
    sizing_items = [item for item in items if item.against == SIZING]
    [probe] = [item for item in items if item.against == PROBE]
    top = largest(sizing_items)
    measured = " and ".join(sorted(set(netlists.values())))
    text = [f"<!-- generated by icepole check bias --sizing {sizing_path} --values {values_path} --run {run_path} -->",
            "# Reference current against the sizing", "",
            f"The bias bench's reference current, the row {ROW} of {values_path} measured on the {measured} "
            f"netlist, beside MB1's current in the sizing ({sizing_path}, currents.mirror_left) at each corner, "
            f"held within {SIZING_BOUND * 100:g} %. The difference is the simulated current over the predicted, "
            "less one.", ""]
    text += _table(("corner", "simulated uA", "predicted uA", "difference", ""), [_row(item) for item in sizing_items])
    text += ["", f"The largest difference is {top.difference * 100:+.2f} % at {top.corner}, and "
             f"{sum(item.beyond for item in sizing_items)} of {len(sizing_items)} corners are beyond "
             f"{SIZING_BOUND * 100:g} %.", "",
             f"At {PROBE_CORNER} the same figure is held within {PROBE_BOUND * 100:g} % to MB1's drain terminal "
             f"current, the channel's and the substrate current, as the operating-point bench probes it "
             f"({run_path}/{PROBE_CORNER}).", ""]
    text += _table(("corner", "bias bench uA", "MB1 probe uA", "difference", ""), [_row(probe)])
    return text + [""]


def record(items, netlists, sizing_path, values_path, run_path):
    return {
        "generator": "icepole check bias",
        "sizing": str(sizing_path),
        "values": str(values_path),
        "run": str(run_path),
        "bounds": {SIZING: SIZING_BOUND, PROBE: PROBE_BOUND},
        "beyond": {against: sum(item.beyond for item in items if item.against == against)
                   for against in (SIZING, PROBE)},
        "largest": asdict(largest([item for item in items if item.against == SIZING])),
        "netlists": netlists,
        "items": [asdict(item) for item in items],
    }


def main(args):
    out = Path(args.out)
    try:
        sizing = check.read_sizing(args.sizing)
        items, netlists = check_bias(sizing, args.values, args.run)
    except CheckError as error:
        print(f"check bias: {error}", file=sys.stderr)
        return 1
    paths = (args.sizing, args.values, args.run)
    files.write_whole(out, "\n".join(report_lines(items, netlists, *paths)))
    files.write_whole(out.with_suffix(".json"), json.dumps(record(items, netlists, *paths), indent=1) + "\n")
    for item in items:
        if item.beyond:
            print(miss_line(item))
    print(f"written {out} and {out.with_suffix('.json')}")
    return 0
