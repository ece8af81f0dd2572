import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from icepole import circuit, files

PRINTED = "oppoint.txt"
LOG = "run.log"

BENCH = ("vcm", "cload", "temp")
FIGURES = ("id", "isub", "gm", "gds", "vgs", "vds", "vbs", "vdsat", "vth")
RECORD = ("id", "vgs", "vds", "vdsat", "headroom")
CONDITIONS = {"vcm": 1e-6, "cload": 1e-16, "temp": 0.01}

NODE_BOUND = 0.02
MARGIN_BOUND = 0.02
CURRENT_BOUND = 0.05
LEAK_SHARE = 0.05
LARGEST = 10
EACH = 5

# the start-up node is held by MS3's rule rather than by the node bound
STARTUP_NODE = "st"

RULES = ("node", "current", "margin", "below zero", "MS1 current", "MS2 leak", "MS3 hold")
RANKED = ("node", "current", "margin", "MS1 current")

# instance names below xdut, as ngspice prints them
INSTANCES = {"x" + name.lower(): name for name in circuit.DEVICES}


class CheckError(Exception):
    pass


@dataclass
class Run:
    corner: str
    bench: dict
    source: float
    nodes: dict
    devices: dict

    def current(self, name):
        """drain terminal current, the channel's and the impact-ionization substrate current"""
        device = self.devices[name]
        return device["id"] + device["isub"]

    def margin(self, name):
        device = self.devices[name]
        return device["vds"] - device["vdsat"]


@dataclass
class Corner:
    name: str
    conditions: dict
    nodes: dict
    devices: dict
    supply: float


@dataclass
class Item:
    corner: str
    rule: str
    name: str
    predicted: float
    simulated: float
    difference: float
    bound: float
    beyond: bool

    @property
    def excess(self):
        return abs(self.difference) / self.bound


# numbers

def _number(where, text):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not a number")
    return value


def _entry(where, table, key):
    if not isinstance(table, dict) or key not in table:
        raise CheckError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _section(where, table, key):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, dict) or not value:
        raise CheckError(f"{where}: no {key}")
    return value


# sizing

def read_sizing(path):
    sizing = files.read_object(path, CheckError)
    _section(str(path), sizing, "corners")
    return sizing


def sizing_corner(sizing, name):
    corners = _section("sizing", sizing, "corners")
    where = f"sizing corner {name}"
    if name not in corners:
        raise CheckError(f"sizing: no corner {name}")
    entry = corners[name]
    conditions = {key: _entry(where, entry, key) for key in BENCH}
    nodes = {key: _entry(f"{where} nodes", entry.get("nodes"), key)
             for key in _section(where, entry, "nodes")}
    for key in ("vbn", STARTUP_NODE):
        if key not in nodes:
            raise CheckError(f"{where} nodes: no {key}")
    # a bypass capacitor carries no current, so its line is held as a node and the device itself is not compared
    records = _section(where, entry, "devices")
    unknown = sorted(set(records) - set(circuit.DEVICES) - set(circuit.BYPASS))
    if unknown:
        raise CheckError(f"{where}: {', '.join(unknown)} is not a device of opamp")
    devices = {}
    for device in circuit.DEVICES:
        if device not in records:
            raise CheckError(f"{where}: no device {device}")
        devices[device] = {key: _entry(f"{where} device {device}", records[device], key) for key in RECORD}
    supply = _entry(f"{where} currents", _section(where, entry, "currents"), "supply")
    return Corner(name, conditions, nodes, devices, supply)


# run

def parse(text, where):
    tables = {"bench": {}, "source": {}, "node": {}}
    keys = {"bench": BENCH, "source": ("vdd",)}
    devices = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        words = line.split()
        if ended:
            raise CheckError(f"{at}: {line!r} after the end line")
        if words == ["end"]:
            ended = True
            continue
        if len(words) == 3 and words[0] in tables and words[1] in keys.get(words[0], (words[1],)):
            table, key, shown = tables[words[0]], words[1], f"{words[0]} {words[1]}"
        elif len(words) == 4 and words[0] == "device" and words[2] in FIGURES:
            name = INSTANCES.get(words[1].rsplit(".", 1)[-1])
            if name is None:
                raise CheckError(f"{at}: {words[1]} is not a device of opamp")
            table, key, shown = devices.setdefault(name, {}), words[2], f"{name} {words[2]}"
        else:
            raise CheckError(f"{at}: unparsed line {line!r}")
        if key in table:
            raise CheckError(f"{at}: {shown} printed twice")
        table[key] = _number(f"{at}, {shown}", words[-1])
    if not ended:
        raise CheckError(f"{where}: no end line, the run was cut short")
    return tables["bench"], tables["source"], tables["node"], devices


def _log(path, where):
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CheckError(f"{where}: no {path.name}") from None
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise CheckError(f"{where}: ngspice {line.strip()}")


def read_run(folder, corner):
    """the figures of one corner's run folder, complete against the sizing's corner record"""
    folder = Path(folder) / corner.name
    where = f"run at {corner.name}"
    if not folder.is_dir():
        raise CheckError(f"{where}: no run folder {folder}")
    _log(folder / LOG, where)
    try:
        text = (folder / PRINTED).read_text()
    except FileNotFoundError:
        raise CheckError(f"{where}: no {PRINTED} in {folder}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{where}: {PRINTED} unreadable ({error})") from None
    bench, source, nodes, devices = parse(text, f"{where}, {PRINTED}")

    for key in BENCH:
        if key not in bench:
            raise CheckError(f"{where}: no bench {key}")
        if abs(bench[key] - corner.conditions[key]) > CONDITIONS[key]:
            raise CheckError(f"{where}: bench {key} {bench[key]:g} is not the sizing's {corner.conditions[key]:g}")
    if "vdd" not in source:
        raise CheckError(f"{where}: no source vdd")
    for key in corner.nodes:
        if key not in nodes:
            raise CheckError(f"{where}: no node {key}")
    unknown = sorted(set(nodes) - set(corner.nodes))
    if unknown:
        raise CheckError(f"{where}: node {unknown[0]} is not a node of the sizing")
    for name in circuit.DEVICES:
        if name not in devices:
            raise CheckError(f"{where}: no device {name}")
        for figure in FIGURES:
            if figure not in devices[name]:
                raise CheckError(f"{where}: device {name} has no {figure}")
    return Run(corner.name, bench, source["vdd"], nodes, devices)


# comparison

def compare(corner, run):
    items = []

    def add(rule, name, predicted, simulated, difference, bound, beyond):
        items.append(Item(corner.name, rule, name, predicted, simulated, difference, bound, beyond))

    for name, predicted in corner.nodes.items():
        if name != STARTUP_NODE:
            simulated = run.nodes[name]
            add("node", name, predicted, simulated, simulated - predicted, NODE_BOUND,
                abs(simulated - predicted) > NODE_BOUND)

    for name in circuit.DEVICES:
        if name in circuit.OFF:
            continue
        predicted = corner.devices[name]["id"]
        if predicted <= 0:
            raise CheckError(f"sizing corner {corner.name} device {name}: id {predicted:g} is not positive")
        simulated = run.current(name)
        difference = simulated / predicted - 1
        add("MS1 current" if name == "MS1" else "current", name, predicted, simulated, difference, CURRENT_BOUND,
            abs(difference) > CURRENT_BOUND)

    for name in circuit.SATURATED:
        predicted, simulated = corner.devices[name]["headroom"], run.margin(name)
        add("margin", name, predicted, simulated, simulated - predicted, MARGIN_BOUND,
            abs(simulated - predicted) > MARGIN_BOUND)
    for name in circuit.SATURATED:
        simulated = run.margin(name)
        add("below zero", name, corner.devices[name]["headroom"], simulated, simulated, 0.0, simulated < 0)

    leak = abs(run.current("MS2"))
    limit = LEAK_SHARE * corner.devices["MS1"]["id"]
    add("MS2 leak", "MS2", corner.devices["MS2"]["id"], leak, leak, limit, leak > limit)

    # the gate of MS2 is the start-up node and its source vbn
    gate = run.nodes[STARTUP_NODE] - run.nodes["vbn"]
    threshold = run.devices["MS2"]["vth"]
    add("MS3 hold", "MS3", corner.devices["MS2"]["vgs"], gate, gate - threshold, 0.0, gate >= threshold)
    return items


def largest(items, count=LARGEST, rules=RANKED):
    beyond = [item for item in items if item.beyond and item.rule in rules]
    return sorted(beyond, key=lambda item: item.excess, reverse=True)[:count]


def counts(items):
    return {rule: sum(1 for item in items if item.rule == rule and item.beyond) for rule in RULES}


def tightest(margins):
    """the device of least margin, the first of equal ones"""
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def corner_summary(corner, run):
    simulated = tightest({name: run.margin(name) for name in circuit.SATURATED})
    predicted = tightest({name: corner.devices[name]["headroom"] for name in circuit.SATURATED})
    return {
        "tightest": {"simulated": list(simulated), "predicted": list(predicted)},
        "mb1": {"simulated": run.current("MB1"), "predicted": corner.devices["MB1"]["id"]},
        "output": {"simulated": run.current("MOP"), "predicted": corner.devices["MOP"]["id"]},
        "supply": {"simulated": sum(run.current(name) for name in circuit.SUPPLY), "predicted": corner.supply,
                   "source": run.source},
    }


def check(sizing, folder):
    corners = list(_section("sizing", sizing, "corners"))
    items, summaries, runs = [], {}, {}
    for name in corners:
        corner = sizing_corner(sizing, name)
        run = read_run(folder, corner)
        items += compare(corner, run)
        summaries[name] = corner_summary(corner, run)
        runs[name] = run
    return items, summaries, runs


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _marks(*items):
    return ", ".join("below zero" if item.rule == "below zero" else "beyond" for item in items if item.beyond)


def _shown(item):
    """predicted, simulated and difference of an item in the units of its rule"""
    if item.rule in ("current", "MS1 current"):
        return f"{item.predicted * 1e6:.4g} uA", f"{item.simulated * 1e6:.4g} uA", f"{item.difference * 100:+.2f} %"
    if item.rule == "MS2 leak":
        return f"{item.predicted * 1e9:.4g} nA", f"{item.simulated * 1e9:.4g} nA", f"{item.simulated * 1e9:.4g} nA"
    return f"{item.predicted:.4f} V", f"{item.simulated:.4f} V", f"{item.difference * 1e3:+.1f} mV"


def summary_lines(items):
    found = counts(items)
    lines = ["beyond a bound: " + ", ".join(f"{rule} {found[rule]}" for rule in RULES)]
    top = largest(items)
    if top:
        lines.append(f"the {len(top)} largest differences over their bounds:")
        for item in top:
            predicted, simulated, difference = _shown(item)
            lines.append(f"  {item.corner:8} {item.rule:11} {item.name:5} {predicted:>11} {simulated:>11} "
                         f"{difference:>10}  {item.excess:.2f} x bound")
    for item in items:
        if item.beyond and item.rule not in RANKED:
            predicted, simulated, difference = _shown(item)
            lines.append(f"{item.rule} at {item.corner}: {item.name} {simulated} (predicted {predicted})")
    return lines


def report_lines(items, summaries, runs, sizing_path, run_path):
    node, margin = f"{NODE_BOUND * 1e3:g} mV", f"{MARGIN_BOUND * 1e3:g} mV"
    current, leak = f"{CURRENT_BOUND * 100:g} %", f"{LEAK_SHARE * 100:g} %"
    text = [f"<!-- generated by icepole check oppoint --sizing {sizing_path} --run {run_path} -->",
            "# Operating point against the sizing", "",
            f"Each corner's run of the operating-point bench ({run_path}) beside the prediction of the sizing "
            f"({sizing_path}). A node is held within {node}, a saturation margin (VDS - VDSAT) within {margin}, a "
            f"device current within {current}, and a margin of a device that must stay saturated must not fall "
            "below zero. A simulated current is the drain's terminal current, the channel's and the substrate "
            f"current of impact ionization, which is shown apart. MS1 is held by its current within {current}, MS2 "
            f"by a leak below {leak} of MS1's predicted current, and MS3 by the start-up node holding MS2's gate "
            "below its simulated threshold.",
            ""]
    found = counts(items)
    bounds = {"node": node, "current": current, "margin": margin, "below zero": "0 V", "MS1 current": current,
              "MS2 leak": f"{leak} of MS1", "MS3 hold": "VTH of MS2"}
    text += ["## Summary", ""]
    text += _table(("rule", "bound", "beyond"), [(rule, bounds[rule], found[rule]) for rule in RULES]) + [""]
    top = largest(items)
    if top:
        text += ["The largest differences, over their bounds:", ""]
        text += _table(("corner", "rule", "name", "predicted", "simulated", "difference", "over bound"),
                       [(item.corner, item.rule, item.name, *_shown(item), f"{item.excess:.2f}") for item in top])
        text += [""]
    rows = [(rule, item.corner, item.name, *_shown(item)) for rule in RANKED
            for item in largest(items, EACH, (rule,))]
    if rows:
        text += ["The largest differences of each rule:", ""]
        text += _table(("rule", "corner", "name", "predicted", "simulated", "difference"), rows) + [""]

    rows = []
    for name, summary in summaries.items():
        margins = [f"{device} {margin * 1e3:.1f} mV" for device, margin in
                   (summary["tightest"]["simulated"], summary["tightest"]["predicted"])]
        currents = [f"{summary[key][side] * 1e6:.4g}" for key in ("mb1", "output", "supply")
                    for side in ("simulated", "predicted")]
        rows.append((name, *margins, *currents, f"{summary['supply']['source'] * 1e6:.4g}"))
    text += ["## Corners", "",
             "The supply is the sum of the currents drawn from vdd by the devices that the sizing counts, and the "
             "vdd source is the bench's own source current, which also carries the substrate current of the PMOS "
             "devices whose well sits on vdd.", ""]
    text += _table(("corner", "tightest margin", "predicted", "MB1 uA", "predicted", "MOP uA", "predicted",
                    "supply uA", "predicted", "vdd source uA"), rows) + [""]

    for name, run in runs.items():
        mine = [item for item in items if item.corner == name]
        text += [f"## {name}", ""]
        text += _table(("node", "predicted", "simulated", "difference", ""),
                       [(item.name, *_shown(item), _marks(item)) for item in mine if item.rule == "node"]) + [""]
        rows = [(item.name, *_shown(item), f"{run.devices[item.name]['isub'] * 1e6:.3g}", _marks(item))
                for item in mine if item.rule in ("current", "MS1 current")]
        text += _table(("device", "predicted", "simulated", "difference", "isub uA", ""), rows) + [""]
        below = {item.name: item for item in mine if item.rule == "below zero"}
        rows = [(item.name, *_shown(item), _marks(item, below[item.name])) for item in mine if item.rule == "margin"]
        text += _table(("saturation margin", "predicted", "simulated", "difference", ""), rows) + [""]
        rows = [(item.rule, *_shown(item), _marks(item)) for item in mine
                if item.rule in ("MS1 current", "MS2 leak", "MS3 hold")]
        text += ["MS2's leak is its drain current, beside a bound of "
                 f"{next(item.bound for item in mine if item.rule == 'MS2 leak') * 1e9:.4g} nA. For MS3 the "
                 "simulated figure is the gate voltage of MS2, v(st) - v(vbn), and its difference is taken to "
                 f"MS2's threshold of {run.devices['MS2']['vth']:.4f} V.", ""]
        text += _table(("start-up", "predicted", "simulated", "difference", ""), rows) + [""]
    return text


def simulated(run):
    return {"bench": run.bench, "source_vdd": run.source, "nodes": run.nodes, "devices": run.devices}


def record(items, summaries, runs, sizing_path, run_path):
    return {
        "generator": "icepole check oppoint",
        "sizing": str(sizing_path),
        "run": str(run_path),
        "bounds": {"node_v": NODE_BOUND, "margin_v": MARGIN_BOUND, "current": CURRENT_BOUND,
                   "leak_of_ms1": LEAK_SHARE},
        "counts": counts(items),
        "largest": [asdict(item) for item in largest(items)],
        "corners": summaries,
        "items": [asdict(item) for item in items],
        "simulated": {name: simulated(run) for name, run in runs.items()},
    }


def main(args):
    out = Path(args.out)
    try:
        sizing = read_sizing(args.sizing)
        items, summaries, runs = check(sizing, args.run)
    except CheckError as error:
        print(f"check oppoint: {error}", file=sys.stderr)
        return 1
    files.write_whole(out, "\n".join(report_lines(items, summaries, runs, args.sizing, args.run)) + "\n")
    listed = record(items, summaries, runs, args.sizing, args.run)
    files.write_whole(out.with_suffix(".json"), json.dumps(listed, indent=1) + "\n")
    print("\n".join(summary_lines(items)))
    print(f"written {out} and {out.with_suffix('.json')}")
    return 0
