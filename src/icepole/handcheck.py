import json
import math
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from icepole import check, files, hand, reference
from icepole.check import CheckError
from icepole.model import Model, ModelError

CONFIG = "signoff/opamp.toml"
COLUMNS = files.VALUES
NETLIST = "schematic"
DESIGN_CORNER = "tt"
OFFSET_SAMPLES = 40
NOISE_AT = "100000"
PENDING_KEY = "icepole:hand_check"
MISSED = re.compile(r"^row \w+, missed ", re.MULTILINE)

# benches in the order they run; the bias comparison reads the oppoint run's tt folder
BENCHES = ("oppoint", "bias", "loop", "noise", "supply", "offset", "slew")

ABSOLUTE, RELATIVE, FACTOR = "absolute", "relative", "factor"


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    unit: str
    kind: str
    bound: float
    path: tuple
    scale: float = 1.0


# the sizer's predictions at every corner, with the plan's bounds; slew has no bound of its own there, so the
# relation's factor holds it at every corner
FIGURES = (
    Figure("phase_margin", "loop", "deg", ABSOLUTE, 2.0, ("loop", "pm_deg")),
    Figure("unity_gain_frequency", "loop", "MHz", RELATIVE, 0.05, ("loop", "ugf_mhz")),
    Figure("dc_gain", "loop", "dB", ABSOLUTE, 3.0, ("loop", "dc_gain_db")),
    Figure("gain_margin", "loop", "dB", ABSOLUTE, 2.0, ("loop", "gm_db")),
    Figure("input_noise", "noise", "nV/rtHz", RELATIVE, 0.10, ("noise_nv", NOISE_AT)),
    Figure("supply_current", "supply", "uA", RELATIVE, 0.05, ("currents", "supply"), 1e6),
    Figure("reference_current", "bias", "uA", RELATIVE, 0.05, ("currents", "mirror_left"), 1e6),
    Figure("offset_sigma", "offset", "mV", RELATIVE, 0.15, ("offset_mv",)),
    Figure("slew_rate", "slew", "V/us", FACTOR, 1.5, ("slew_vus",)),
)

# the hand relations at tt, with the plan's factors
RELATION_BOUNDS = {
    "dc_gain": (ABSOLUTE, 6.0),
    "unity_gain_frequency": (FACTOR, 1.5),
    "phase_margin": (ABSOLUTE, 15.0),
    "slew_rate": (FACTOR, 1.5),
    "input_noise": (FACTOR, 1.3),
    "supply_current": (FACTOR, 1.15),
    "reference_current": (FACTOR, 1.15),
    "offset_sigma": (FACTOR, 1.5),
}
RELATIONS = {
    "dc_gain": "gm1 (Rocas_n || Rocas_p) (gm_MON + gm_MOP) (ro_MON || ro_MOP), Rocas_n = gm6 ro6 (ro4 || ro2), "
               "Rocas_p = gm10 ro10 ro8",
    "unity_gain_frequency": "gm1 / (2 pi Cc)",
    "phase_margin": "90 deg - 2 atan(fu / fp2,3), fp2,3 = sqrt(gm2 gmc / (C1 CL)) / 2 pi",
    "slew_rate": "Is / Cc",
    "input_noise": "2 (4kT gamma / gm1) (1 + gm_sink/gm1 + gm_top/gm1) and the flicker terms, as sized",
    "supply_current": "the sizer's operating point",
    "reference_current": "the sizer's operating point, MB1",
    "offset_sigma": "gm ratios and the tables' mismatch, as sized",
}

FIGURE_NAMES = tuple(figure.name for figure in FIGURES)
OPPOINT = "oppoint"
PROBE = "reference_probe"
RELATION_SUFFIX = "_relation"


@dataclass
class Item:
    figure: str
    corner: str
    predicted: float
    simulated: float
    unit: str
    kind: str
    bound: float
    difference: float
    beyond: bool

    @property
    def excess(self):
        """the difference over its bound, so that figures of different units rank together"""
        if not math.isfinite(self.predicted):
            return math.inf
        if self.kind == FACTOR:
            return abs(math.log(self.difference)) / math.log(self.bound)
        return abs(self.difference) / self.bound


def compare(figure, corner, predicted, simulated, unit, kind, bound):
    if not math.isfinite(simulated):
        raise CheckError(f"{figure} at {corner}: simulated {simulated} is not a number")
    if not math.isfinite(predicted):
        # a prediction of no crossing at all cannot sit within any bound of a measured one
        return Item(figure, corner, predicted, simulated, unit, kind, bound, math.inf, True)
    if kind == ABSOLUTE:
        difference = simulated - predicted
        return Item(figure, corner, predicted, simulated, unit, kind, bound, difference, abs(difference) > bound)
    if predicted <= 0 or simulated <= 0:
        raise CheckError(f"{figure} at {corner}: predicted {predicted:g} and simulated {simulated:g} {unit} must be "
                         "positive to be held by a ratio")
    if kind == RELATIVE:
        difference = simulated / predicted - 1
        return Item(figure, corner, predicted, simulated, unit, kind, bound, difference, abs(difference) > bound)
    if kind == FACTOR:
        difference = simulated / predicted
        return Item(figure, corner, predicted, simulated, unit, kind, bound, difference,
                    max(difference, 1 / difference) > bound)
    raise CheckError(f"{figure}: no bound of kind {kind!r}")


def worst(items):
    """the item furthest over or nearest its bound, the first of equal ones"""
    if not items:
        raise CheckError("no items to pick the worst of")
    return max(items, key=lambda item: item.excess)


# values.csv of a bench's run

def _corner(where, row, at):
    """the corner of a values.csv place, which a sampled row follows with its statistic"""
    corner, _, statistic = where.partition(",")
    statistic = statistic.strip()
    if row == "offset_sigma":
        if statistic != f"sigma of {OFFSET_SAMPLES} samples":
            raise CheckError(f"{at}: offset_sigma at {where!r} is not the sigma of {OFFSET_SAMPLES} samples")
    elif statistic:
        raise CheckError(f"{at}: {row} at {where!r} is not one corner")
    return corner.strip()


def read_values(path, rows, corners):
    """{row: {corner: value}} of the named rows from a values.csv, each complete at every corner"""
    path = Path(path)
    found = {row: {} for row in rows}
    for at, fields in files.read_values(path, CheckError):
        row, where, value, unit, netlist = fields
        if row not in rows:
            continue
        corner = _corner(where, row, at)
        if corner not in corners:
            raise CheckError(f"{at}: {row} at {corner!r}, which is not a corner of the sizing")
        if corner in found[row]:
            raise CheckError(f"{at}: {row} at {corner} repeated")
        if unit != rows[row]:
            raise CheckError(f"{at}: {row} at {corner} in {unit!r}, not {rows[row]}")
        if netlist != NETLIST:
            raise CheckError(f"{at}: {row} at {corner} measured on the {netlist or 'unnamed'} netlist, not the "
                             f"{NETLIST}")
        found[row][corner] = check._number(f"{at}, {row} at {corner}", value)

    for row, values in found.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise CheckError(f"{path}: no {row} at {', '.join(missing)}")
    return found


# predictions of the sizing

def predicted(sizing, figure, corner):
    entry = check._section("sizing", sizing, "corners").get(corner)
    if not isinstance(entry, dict):
        raise CheckError(f"sizing: no corner {corner}")
    where = f"sizing corner {corner}"
    value = entry
    for key in figure.path[:-1]:
        value = check._section(where, value, key)
        where += f" {key}"
    key = figure.path[-1]
    if figure.name == "gain_margin" and isinstance(value, dict) and key in value and value[key] is None:
        return math.inf
    return check._entry(where, value, key) * figure.scale


# the bench runs

def bench_folder(build, bench):
    return Path(build) / f"opamp.sim.{bench}" / "spec"


def simulate(bench, root, log):
    """one bench at every corner through the sign-off command, which leaves its values.csv in build/signoff"""
    command = ["signoff", "sim", CONFIG, bench, "--schematic"]
    try:
        with open(log, "w") as stream:
            run = subprocess.run(command, cwd=root, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CheckError("signoff is not installed") from None
    text = Path(log).read_text(errors="replace")

    # the command also exits 1 for a row that misses its limit, which the check reads like any other figure;
    # a run that failed leaves its corner out of values.csv, and reading it then fails
    if run.returncode == 0 or (run.returncode == 1 and MISSED.search(text)):
        return
    tail = text.splitlines()[-5:]
    raise CheckError(f"{' '.join(command)} failed with status {run.returncode}: " + " | ".join(tail))


def simulated(build, corners):
    """{figure: {corner: value}} of every figure that the sizer predicts"""
    values = {}
    for bench in dict.fromkeys(figure.bench for figure in FIGURES):
        mine = {figure.name: figure.unit for figure in FIGURES if figure.bench == bench}
        values.update(read_values(bench_folder(build, bench) / "values.csv", mine, corners))
    return values


# hand relations at the design corner

def _device(entry, name, where):
    record = check._section(where, check._section(where, entry, "devices"), name)
    values = {key: check._entry(f"{where} device {name}", record, key) for key in ("id", "gm", "gds")}
    for key, value in values.items():
        if value <= 0:
            raise CheckError(f"{where} device {name}: {key} {value:g} is not positive")
    return values


def relation_values(sizing, node_capacitance):
    """each relation at tt from the sizing's device figures; node_capacitance gives C1, the capacitance at x2 and
    y2 besides Cc, from the tables at the sizer's operating point"""
    entry = check._section("sizing", sizing, "corners").get(DESIGN_CORNER)
    if not isinstance(entry, dict):
        raise CheckError(f"sizing: no corner {DESIGN_CORNER}")
    where = f"sizing corner {DESIGN_CORNER}"
    devices = {name: _device(entry, name, where) for name in ("M2", "M4", "M6", "M8", "M10", "MOP", "MON")}
    cc = check._entry(where, entry, "cc_f")
    cload = check._entry(where, entry, "cload")

    def ro(name):
        return 1 / devices[name]["gds"]

    try:
        gm1 = devices["M2"]["gm"]
        rocas_n = hand.cascode_resistance(devices["M6"]["gm"], ro("M6"), hand.parallel(ro("M4"), ro("M2")))
        rocas_p = hand.cascode_resistance(devices["M10"]["gm"], ro("M10"), ro("M8"))
        gain = hand.dc_gain(gm1, rocas_n, rocas_p, devices["MON"]["gm"], devices["MOP"]["gm"], ro("MON"), ro("MOP"))
        unity = hand.unity_gain_frequency(gm1, cc)
        gm2 = devices["MOP"]["gm"] + devices["MON"]["gm"]
        gmc = devices["M6"]["gm"] + devices["M10"]["gm"]
        pair = hand.nondominant_pair_loaded(gm2, gmc, node_capacitance, cload)
        tail = check._entry(f"{where} currents", check._section(where, entry, "currents"), "tail")
        slew = hand.slew_rate(tail, cc)
    except hand.HandError as error:
        raise CheckError(f"hand relations at {DESIGN_CORNER}: {error}") from None
    values = {
        "dc_gain": hand.decibels(gain),
        "unity_gain_frequency": unity / 1e6,
        "phase_margin": 90 - 2 * math.degrees(math.atan(unity / pair)),
        "slew_rate": slew / 1e6,
    }
    for figure in FIGURES:
        if figure.name not in values and figure.name in RELATION_BOUNDS:
            values[figure.name] = predicted(sizing, figure, DESIGN_CORNER)
    terms = {"gm1": gm1, "cc": cc, "rocas_n": rocas_n, "rocas_p": rocas_p, "gm2": gm2, "gmc": gmc,
             "c1": node_capacitance, "cload": cload, "fp23": pair, "tail": tail}
    return values, terms


def x2_y2_capacitance(sizing, tables_folder):
    """the capacitance of x2 and y2 to everything but out, from the sizer's small-signal model at tt with the
    schematic's passives, so without the MIM bottom plate that only a drawn block has"""
    try:
        return Model(sizing, tables_folder).node_capacitance(DESIGN_CORNER, ("x2", "y2"))
    except ModelError as error:
        raise CheckError(f"C1 at {DESIGN_CORNER}: {error}") from None


# the whole check

@dataclass
class Result:
    items: list
    relations: list
    terms: dict
    oppoint: tuple
    bias: list
    netlists: dict


def run_check(sizing, build, node_capacitance):
    corners = list(check._section("sizing", sizing, "corners"))
    if DESIGN_CORNER not in corners:
        raise CheckError(f"sizing: no corner {DESIGN_CORNER}")
    values = simulated(build, corners)

    items = []
    for figure in FIGURES:
        for corner in corners:
            items.append(compare(figure.name, corner, predicted(sizing, figure, corner), values[figure.name][corner],
                                 figure.unit, figure.kind, figure.bound))

    hand_values, terms = relation_values(sizing, node_capacitance)
    relations = []
    for figure in FIGURES:
        if figure.name in RELATION_BOUNDS:
            kind, bound = RELATION_BOUNDS[figure.name]
            relations.append(compare(figure.name + RELATION_SUFFIX, DESIGN_CORNER, hand_values[figure.name],
                                     values[figure.name][DESIGN_CORNER], figure.unit, kind, bound))

    oppoint = check.check(sizing, bench_folder(build, "oppoint") / "oppoint")
    bias, netlists = reference.check_bias(sizing, bench_folder(build, "bias") / "values.csv",
                                   bench_folder(build, "oppoint") / "oppoint", corners)
    return Result(items, relations, terms, oppoint, bias, netlists)


# disagreements and the pending list

def disagreements(result):
    """{pending item: line} of every figure with a difference beyond its bound"""
    found = {}
    for name in FIGURE_NAMES:
        mine = [item for item in result.items if item.figure == name]
        beyond = [item for item in mine if item.beyond]
        if beyond:
            top = worst(beyond)
            others = [item.corner for item in beyond if item is not top]
            found[name] = (f"{_figure(top.simulated, top.unit)} simulated against {_figure(top.predicted, top.unit)} "
                           f"predicted at {top.corner} ({_difference(top)}, bound {_bound(top)})"
                           + (f"; also beyond at {', '.join(others)}" if others else ""))
    for item in result.relations:
        if item.beyond:
            found[item.figure] = (f"{_figure(item.simulated, item.unit)} simulated against "
                                  f"{_figure(item.predicted, item.unit)} by the relation at {item.corner} "
                                  f"({_difference(item)}, bound {_bound(item)})")
    for item in result.bias:
        if item.against == reference.PROBE and item.beyond:
            found[PROBE] = (f"bias bench {item.simulated * 1e6:.4g} uA against MB1's probe "
                            f"{item.compared * 1e6:.4g} uA "
                            f"at {item.corner} ({item.difference * 100:+.2f} %, bound {item.bound * 100:g} %)")
    oppoint_items = result.oppoint[0]
    beyond = [item for item in oppoint_items if item.beyond]
    if beyond:
        counted = check.counts(oppoint_items)
        found[OPPOINT] = ("operating point beyond its bounds: " +
                          ", ".join(f"{rule} {count}" for rule, count in counted.items() if count))
    return found


def read_pending(path):
    """items of the hand check named in a pending list"""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no pending list") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    listed = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_KEY + ":"):
            listed.append(words[0][len(PENDING_KEY) + 1:])
        elif words and words[0] == PENDING_KEY:
            raise CheckError(f"{path}: the row {PENDING_KEY} names no figure")
    return listed


def pending_problems(found, listed):
    problems = [f"{PENDING_KEY}:{name} is a disagreement that the pending list does not hold"
                for name in found if name not in listed]
    problems += [f"{PENDING_KEY}:{name} is pending, but no disagreement stands under it"
                 for name in listed if name not in found]
    return problems


# report

def _figure(value, unit):
    if not math.isfinite(value):
        return "none"
    return f"{value:.4g} {unit}"


def _difference(item):
    if not math.isfinite(item.difference):
        return "no crossing predicted"
    if item.kind == ABSOLUTE:
        return f"{item.difference:+.3g} {item.unit}"
    if item.kind == RELATIVE:
        return f"{item.difference * 100:+.2f} %"
    return f"x {item.difference:.3f}"


def _bound(item):
    if item.kind == ABSOLUTE:
        return f"{item.bound:g} {item.unit}"
    if item.kind == RELATIVE:
        return f"{item.bound * 100:g} %"
    return f"factor {item.bound:g}"


def _mark(item):
    return "beyond" if item.beyond else ""


def report_lines(result, sizing_path, build):
    text = [f"<!-- generated by icepole check --sizing {sizing_path} --build {build} -->",
            "# Predictions of the sizing against the benches", "",
            "Every prediction of the sizing beside the figure of its bench on the schematic at each corner, from the "
            f"runs of `signoff sim {CONFIG} BENCH --schematic` in {build}. An absolute bound holds the simulated "
            "less the predicted figure, a relative bound the simulated over the predicted less one, and a factor "
            "either ratio.", ""]

    found = disagreements(result)
    rows = []
    for name in FIGURE_NAMES:
        mine = [item for item in result.items if item.figure == name]
        top = worst(mine)
        rows.append((name, _bound(top), sum(item.beyond for item in mine), top.corner,
                     _figure(top.predicted, top.unit), _figure(top.simulated, top.unit), _difference(top)))
    text += ["## Summary", ""]
    text += check._table(("figure", "bound", "corners beyond", "worst corner", "predicted", "simulated", "difference"),
                   rows) + [""]
    counted = check.counts(result.oppoint[0])
    total = {rule: sum(1 for item in result.oppoint[0] if item.rule == rule) for rule in check.RULES}
    text += ["The operating point of the netlist step (`icepole check oppoint`, written beside this file as "
             "`oppoint.md`):", ""]
    text += check._table(("rule", "beyond", "of"), [(rule, counted[rule], total[rule]) for rule in check.RULES]) + [""]
    if found:
        text += ["Disagreements, each a row of `signoff/pending`:", ""]
        text += check._table(("item", "disagreement"),
                             [(f"{PENDING_KEY}:{name}", line) for name, line in found.items()])
        text += [""]

    text += [f"## Relations at {DESIGN_CORNER}", "",
             f"The relations of the folded-cascode document, section III, evaluated from the sizing's device figures "
             f"at {DESIGN_CORNER}, against the same runs. C1 is the capacitance of x2 and y2 besides Cc, from the "
             "sizer's small-signal model with the schematic's passives, so it holds the devices' charges and "
             "junctions at the two nodes and no MIM bottom plate.", ""]
    text += check._table(("figure", "relation", "hand", "simulated", "difference", "bound", ""),
                   [(item.figure[:-len(RELATION_SUFFIX)], RELATIONS[item.figure[:-len(RELATION_SUFFIX)]],
                     _figure(item.predicted, item.unit), _figure(item.simulated, item.unit), _difference(item),
                     _bound(item), _mark(item)) for item in result.relations]) + [""]
    terms = result.terms
    text += [f"Terms: gm1 {terms['gm1'] * 1e6:.4g} uS, Cc {terms['cc'] * 1e12:.4g} pF, Rocas_n "
             f"{terms['rocas_n'] / 1e6:.4g} MOhm, Rocas_p {terms['rocas_p'] / 1e6:.4g} MOhm, gm2 "
             f"{terms['gm2'] * 1e6:.4g} uS, gmc {terms['gmc'] * 1e6:.4g} uS, C1 {terms['c1'] * 1e15:.4g} fF, CL "
             f"{terms['cload'] * 1e12:.4g} pF, fp2,3 {terms['fp23'] / 1e6:.4g} MHz, Is {terms['tail'] * 1e6:.4g} uA.",
             ""]

    text += ["## Corners", ""]
    for name in FIGURE_NAMES:
        mine = [item for item in result.items if item.figure == name]
        text += [f"### {name}", ""]
        text += check._table(("corner", "predicted", "simulated", "difference", "bound", ""),
                       [(item.corner, _figure(item.predicted, item.unit), _figure(item.simulated, item.unit),
                         _difference(item), _bound(item), _mark(item)) for item in mine]) + [""]
    return text


def _plain(item):
    """an item as json, a prediction of no crossing written as null"""
    entry = asdict(item)
    for key in ("predicted", "difference"):
        if not math.isfinite(entry[key]):
            entry[key] = None
    return entry


def record(result, sizing_path, build):
    return {
        "generator": "icepole check",
        "sizing": str(sizing_path),
        "build": str(build),
        "disagreements": disagreements(result),
        "items": [_plain(item) for item in result.items],
        "relations": [_plain(item) for item in result.relations],
        "terms": result.terms,
        "oppoint": check.counts(result.oppoint[0]),
    }


def main(args):
    root = Path(args.root)
    build = Path(args.build)
    out = Path(args.out)
    try:
        sizing = check.read_sizing(args.sizing)
        if args.run:
            out.parent.mkdir(parents=True, exist_ok=True)
            for bench in BENCHES:
                print(f"check: signoff sim {bench}", flush=True)
                simulate(bench, root, out.parent / f"{bench}.log")
        capacitance = x2_y2_capacitance(sizing, args.tables)
        result = run_check(sizing, build, capacitance)
        found = disagreements(result)
        problems = pending_problems(found, read_pending(args.pending)) if args.pending else []
    except CheckError as error:
        print(f"check: {error}", file=sys.stderr)
        return 1

    oppoint_items, summaries, runs = result.oppoint
    oppoint_run = bench_folder(build, "oppoint") / "oppoint"
    files.write_whole(out.with_name("oppoint.md"),
                      "\n".join(check.report_lines(oppoint_items, summaries, runs, args.sizing, oppoint_run)) + "\n")
    files.write_whole(out.with_name("oppoint.json"),
                      json.dumps(check.record(oppoint_items, summaries, runs, args.sizing, oppoint_run), indent=1)
                      + "\n")
    bias_values = bench_folder(build, "bias") / "values.csv"
    bias_report = reference.report_lines(result.bias, result.netlists, args.sizing, bias_values, oppoint_run)
    files.write_whole(out.with_name("bias.md"), "\n".join(bias_report))
    files.write_whole(out, "\n".join(report_lines(result, args.sizing, build)) + "\n")
    files.write_whole(out.with_suffix(".json"), json.dumps(record(result, args.sizing, build), indent=1) + "\n")

    for name, line in found.items():
        print(f"{PENDING_KEY}:{name}  {line}")
    print(f"{len(found)} disagreements; written {out}, {out.with_suffix('.json')}, oppoint.md and bias.md beside them")
    if problems:
        for problem in problems:
            print(f"check: {problem}", file=sys.stderr)
        return 1
    return 0
