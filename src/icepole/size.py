import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from icepole import circuit, files, hand, report
from icepole.circuit import NFET, PFET, Capacitor, CircuitError, Resistor, Size, Sizes
from icepole.passives import PassiveError
from icepole.spec import SpecError
from icepole.stability import StabilityError
from icepole.tables import TableError

RB_WIDTH = 1.41
GRID = 0.01
MIN_WIDTH = 0.42
GATE_WIDTH = 1.0
MIM_SIDE = (2.0, 30.0)

# the pair's cell: each row is ABBA or BAAB, one dummy finger at each row end and a dummy row above and
# below; a finger is l + 0.29 um wide and a row is the finger plus 2.705 um of gate contacts and tap bar
PAIR_DUMMY_FINGERS = 1
PAIR_DUMMY_ROWS = 1
PAIR_ROW_GAP = 2.705
PAIR_ROWS = range(2, 33, 2)
TABLE_LENGTHS = (0.5, 8.0)
DESIGN_VDS = 1.0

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
    finger: float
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
        groups=groups, startup=startup, finger=_number(f"{path}: [devices]", devices, "finger"), path=str(path))


# design choices of one pass

@dataclass(frozen=True)
class Choices:
    iref: float
    tail: float
    cascode_ratio: float
    output: float
    cc: float
    pair_l: float
    pair_area: float
    sink_area: float
    mirror_area: float
    output_p_gm_id: float
    output_n_gm_id: float
    mirror_cost: float = 1.0
    ugf_ratio: float = 1.3
    vbn2: float | None = None
    vbp2: float | None = None
    hold_w: float | None = None


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def fingers(w, finger):
    count = max(1, int(math.floor(w / finger + 0.5)))
    width = max(snap(w / count), MIN_WIDTH)
    return Size(w=round(width * count, 6), l=0.0, nf=count)


def pair_fingers(area, l, finger):
    """fingers a device and rows of the ABBA over BAAB cell, whole pattern units, nearest to square"""
    wanted = area / (l * finger)
    best = None
    for rows in PAIR_ROWS:
        units = 2 * rows
        count = max(1, round(wanted / units)) * units
        width = (2 * count // rows + 2 * PAIR_DUMMY_FINGERS) * (l + circuit.DIFFUSION)
        height = (rows + 2 * PAIR_DUMMY_ROWS) * (finger + PAIR_ROW_GAP)
        key = (abs(math.log(width / height)), abs(count - wanted))
        if best is None or key < best[0]:
            best = (key, count, rows)
    return best[1], best[2]


class Designer:
    """sizes at the design corner from the choices of a pass"""

    def __init__(self, tables, passives, targets, corner):
        self.tables = tables
        self.passives = passives
        self.targets = targets
        self.corner = corner
        self.where = f"design corner {corner.name}"

    def _table(self, kind, l, gm_id, vds, vsb=0.0):
        try:
            return self.tables.at_gm_id(kind, self.corner.process, self.corner.temp, l, gm_id, vds, vsb)
        except TableError as error:
            raise SizeError(f"{self.where}: {error}") from None

    def size(self, w, l):
        result = fingers(w, self.targets.finger)
        return replace(result, l=snap(l))

    def at_density(self, kind, group, current, vds, vsb=0.0, gm_id=None):
        choice = self.targets.groups[group]
        values = self._table(kind, choice["l"], gm_id or choice["gm_id"], vds, vsb)
        return self.size(current / values["id_w"], choice["l"])

    def from_area(self, kind, group, current, area, vds):
        """length and width that give the group's gm/id at this current within this gate area"""
        choice = self.targets.groups[group]
        shortest, longest = TABLE_LENGTHS[0], min(choice.get("l_max", TABLE_LENGTHS[1]), TABLE_LENGTHS[1])

        def excess(l):
            return current / self._table(kind, l, choice["gm_id"], vds)["id_w"] * l - area

        if excess(longest) < 0:
            return self.size(area / longest, longest)
        if excess(shortest) > 0:
            return self.size(area / shortest, shortest)
        l = brentq(excess, shortest, longest, xtol=1e-4)
        return self.size(area / l, l)

    def pair_gm_id(self, pair, current):
        vgs = self.tables.vgs_for(PFET, self.corner.process, self.corner.temp, pair.l, current / pair.w, DESIGN_VDS)
        return self.tables.point(PFET, self.corner.process, self.corner.temp, pair.l, vgs, DESIGN_VDS)["gm_id"]

    def rb_length(self, iref, unit_n, unit_p):
        sizes = {"MB1": unit_n, "MB2": replace(unit_n, w=unit_n.w * circuit.K, nf=unit_n.nf * circuit.K),
                 "MB4": unit_p}
        solver = circuit.Solver(self.tables, self.passives, _Partial(sizes), self.corner)
        vgs1 = solver.diode("MB1", iref)
        vsg4 = solver.diode("MB4", iref)

        def excess(drop):
            return solver.current("MB2", vgs1 - drop, self.corner.vdd - vsg4 - drop, drop) - iref

        if not excess(0.0) > 0 > excess(vgs1 - 0.05):
            raise SizeError(f"{self.where}: no resistor sets the beta multiplier to {iref * 1e6:.4g} uA")
        resistance = brentq(excess, 0.0, vgs1 - 0.05, xtol=1e-7) / iref
        rsq, rend = self.passives.sheet(self.corner.res, self.corner.temp, RB_WIDTH)
        return snap((resistance - 2 * rend) * RB_WIDTH / rsq)

    def mim(self, total):
        each = total / 2
        corner, temp = self.corner.cap, self.corner.temp
        largest = self.passives.capacitance(corner, temp, MIM_SIDE[1], MIM_SIDE[1])
        count = max(1, math.ceil(each / largest))
        side = brentq(lambda side: self.passives.capacitance(corner, temp, side, side) * count - each,
                      MIM_SIDE[0], MIM_SIDE[1], xtol=1e-4)
        return Capacitor(w=snap(side), l=snap(side), count=count)

    def cascode_gate(self, group, kind, current, gate_drive):
        """diode at the cascode's own length where it can, longer where that width would be too narrow"""
        process, temp = self.corner.process, self.corner.temp
        for l in [length for length in LENGTH_STEPS if length >= self.targets.groups[group]["l"]]:
            id_w = self.tables.point(kind, process, temp, l, gate_drive, gate_drive)["id_w"]
            if current / id_w >= GATE_WIDTH:
                break
        return self.size(max(current / id_w, MIN_WIDTH), l)

    def design(self, choices):
        corner = self.corner
        vdd = corner.vdd
        groups = self.targets.groups
        devices = {}

        # bias units, one reference current each
        unit_p = self.at_density(PFET, "bias_p", choices.iref, DESIGN_VDS)
        unit_n = self.at_density(NFET, "bias_n", choices.iref, DESIGN_VDS)
        for name in ("MB3", "MB4", "MPB1", "MPB2", "MPB5"):
            devices[name] = unit_p
        for name in ("MB1", "MNB3", "MNB4"):
            devices[name] = unit_n
        devices["MB2"] = replace(unit_n, w=round(unit_n.w * circuit.K, 6), nf=unit_n.nf * circuit.K)
        devices["MT"] = replace(unit_p, w=round(unit_p.w * choices.tail / choices.iref, 6),
                                nf=max(1, round(unit_p.nf * choices.tail / choices.iref)))

        # pair, with its area from the offset row
        half = choices.tail / 2
        count, pair_rows = pair_fingers(choices.pair_area, choices.pair_l, self.targets.finger)
        pair = Size(w=round(count * self.targets.finger, 6), l=snap(choices.pair_l), nf=count)
        devices["M1"] = devices["M2"] = pair
        gm1 = self.pair_gm_id(pair, half) * half

        # legs from the cascode gm over gm1
        gm_id_n, gm_id_p = groups["cascode_n"]["gm_id"], groups["cascode_p"]["gm_id"]
        leg = choices.cascode_ratio * gm1 / (gm_id_n + gm_id_p)
        sink = half + leg
        devices["M3"] = devices["M4"] = self.from_area(NFET, "sink", sink, choices.sink_area, 0.5)
        devices["M7"] = devices["M8"] = self.from_area(PFET, "mirror", leg, choices.mirror_area, 0.5)
        devices["M5"] = devices["M6"] = self.at_density(NFET, "cascode_n", leg, 0.5, 0.5)
        devices["M9"] = devices["M10"] = self.at_density(PFET, "cascode_p", leg, 0.5, 0.5)
        devices["MNB1"] = replace(devices["M3"], w=round(max(snap(devices["M3"].w * choices.iref / sink),
                                                             MIN_WIDTH), 6), nf=1)

        # floating sources and the output stage with their translinear replicas
        # the mirror leg's gp1 sits below gp, so MFN1 carries most of its leg and is sized for all of it
        devices["MFP"] = devices["MFP1"] = self.at_density(PFET, "floating", leg / 2, 1.0, 1.2)
        devices["MFN"] = self.at_density(NFET, "floating", leg / 2, 1.0, 1.0)
        devices["MFN1"] = self.at_density(NFET, "floating", leg, 1.0, 1.0)
        devices["MOP"] = self.at_density(PFET, "output_p", choices.output, vdd / 2, gm_id=choices.output_p_gm_id)
        devices["MON"] = self.at_density(NFET, "output_n", choices.output, vdd / 2, gm_id=choices.output_n_gm_id)
        for replica, name, current in (("MOPR", "MOP", choices.output), ("MONR", "MON", choices.output),
                                       ("MFPR", "MFP", leg / 2), ("MFNR", "MFN", leg / 2)):
            device = devices[name]
            devices[replica] = self.size(device.w * choices.iref / current, device.l)

        # cascode gates, each a diode of its cascode's length at the chosen gate voltage
        vbn2 = choices.vbn2 if choices.vbn2 is not None else self.default_vbn2(devices, sink, leg)
        vbp2 = choices.vbp2 if choices.vbp2 is not None else self.default_vbp2(devices, leg)
        devices["MNB2"] = self.cascode_gate("cascode_n", NFET, choices.iref, vbn2)
        devices["MPB3"] = self.cascode_gate("cascode_p", PFET, choices.iref, vdd - vbp2)

        # start-up
        pull, inject, hold = (self.targets.startup[name] for name in STARTUP)
        devices["MS1"] = Size(w=pull["w"], l=pull["l"], nf=1)
        devices["MS2"] = Size(w=inject["w"], l=inject["l"], nf=1)
        devices["MS3"] = Size(w=choices.hold_w or hold["w"], l=hold["l"], nf=1)

        rb = Resistor(width=RB_WIDTH, length=self.rb_length(choices.iref, unit_n, unit_p))
        sizes = Sizes(devices=devices, cc=self.mim(choices.cc), rb=rb, pair_rows=pair_rows)
        design = {"gm1": gm1, "leg": leg, "sink": sink, "vbn2": vbn2, "vbp2": vbp2}
        return sizes, design

    def default_vbn2(self, devices, sink, leg):
        process, temp = self.corner.process, self.corner.temp
        sink_point = self.tables.point(NFET, process, temp, devices["M3"].l,
                                       self.tables.vgs_for(NFET, process, temp, devices["M3"].l,
                                                           sink / devices["M3"].w, 0.5), 0.5)
        x = sink_point["vdsat"] + 2 * self.targets.headroom
        return x + self.tables.vgs_for(NFET, process, temp, devices["M5"].l, leg / devices["M5"].w, 0.5, x)

    def default_vbp2(self, devices, leg):
        process, temp, vdd = self.corner.process, self.corner.temp, self.corner.vdd
        vsg7 = self.tables.vgs_for(PFET, process, temp, devices["M7"].l, leg / devices["M7"].w, 0.5)
        vdsat7 = self.tables.point(PFET, process, temp, devices["M7"].l, vsg7, 0.5)["vdsat"]
        y = vdd - vdsat7 - 2 * self.targets.headroom
        return y - self.tables.vgs_for(PFET, process, temp, devices["M9"].l, leg / devices["M9"].w, 0.5, vdd - y)


class _Partial:
    def __init__(self, devices):
        self.devices = devices


# predictions at one corner

NOISE_FIGURE = re.compile(r"^vn_(\d+(?:\.\d+)?)(k|meg)?_nv$")
SCALE = {None: 1.0, "k": 1e3, "meg": 1e6}
SLEW = ("slew_vus", "slew_rise_vus", "slew_fall_vus")
NO_PREDICTION = "no prediction"


@dataclass
class Prediction:
    corner: object
    op: object
    analysis: object
    noise: dict
    offset: float
    offset_terms: dict
    slew: float
    compensation: float
    notes: list


def _device(tables, op, name, where, notes):
    point = op.points[name]
    process, temp = op.environment.process, op.environment.temp
    low, high = tables.noise_range(point.kind, process, temp, point.l)
    held = min(max(point.gm_id, low), high)
    if held != point.gm_id:
        notes.append(f"{where}: {name} noise taken at gm/id {held:.3g}, the nearest noise point to "
                     f"{point.gm_id:.3g} 1/V")
    return hand.from_tables(tables, point.kind, process, temp, point.l, held, point.gm, point.w)


def predict(tables, passives, sizes, corner, frequencies):
    notes = []
    op = circuit.operating_point(tables, passives, sizes, corner)
    notes += [f"{corner.name}: {note}" for note in op.notes]
    analysis = circuit.loop(tables, passives, sizes, op)
    pair, sink, mirror = (_device(tables, op, name, corner.name, notes) for name in ("M2", "M4", "M8"))
    noise = {frequency: hand.input_noise(pair, sink, mirror, frequency, corner.temp) for frequency in frequencies}
    offset, offset_terms = hand.offset_sigma(pair, sink, mirror)
    compensation = circuit.compensation(passives, sizes, corner)
    slew = hand.slew_rate(op.currents["tail"], compensation)
    return Prediction(corner, op, analysis, noise, offset, offset_terms, slew, compensation, notes)


def ceiling(prediction):
    """input common-mode level at which the tail runs out of room"""
    return prediction.corner.vcm + prediction.op.points["MT"].headroom


def noise_frequency(measure):
    match = NOISE_FIGURE.match(measure)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


def relation(row, prediction):
    """the predicted figure of a row at one corner, in the row's unit, or None where there is no relation"""
    margins = prediction.analysis.margins
    bench, measure = row.bench, row.measure
    if bench == "loop":
        if measure == "gain_db":
            return margins.dc_gain_db
        if measure == "ugf_mhz":
            return margins.unity_gain_frequency / 1e6
        if measure == "pm_deg":
            return margins.phase_margin
        if measure == "gm_db":
            return margins.gain_margin if math.isfinite(margins.gain_margin) else None
    if bench == "noise" and noise_frequency(measure):
        return prediction.noise[noise_frequency(measure)][0] * 1e9
    if bench == "supply" and measure == "idd_ua":
        return prediction.op.supply * 1e6
    if bench == "offset" and measure == "vos_mv" and row.statistic == "sigma":
        return prediction.offset * 1e3
    if bench == "slew" and measure in SLEW:
        return prediction.slew / 1e6
    if bench == "bias" and measure == "iref_ua":
        return prediction.op.currents["mirror_left"] * 1e6
    return None


def frequencies(spec):
    found = {noise_frequency(row.measure) for row in spec.rows if row.bench == "noise"}
    return sorted(found - {None}) or [1e5]


# one evaluation of a pass: sizes from the choices and predictions at every corner

@dataclass
class RowResult:
    row: object
    values: dict
    worst: object
    status: str


@dataclass
class Target:
    name: str
    value: float
    corner: str
    goal: str
    met: bool
    goal_value: float | None = None
    shortfall: float = 0.0


@dataclass
class Evaluation:
    choices: Choices
    sizes: Sizes
    design: dict
    predictions: dict
    rows: dict
    targets: list
    headroom: dict
    ratios: dict


def _row_result(row, predictions):
    values = {name: relation(row, predictions[name]) for name in row.corners}
    if any(value is None for value in values.values()):
        status = NO_PREDICTION
        return RowResult(row, {name: None for name in row.corners}, None, status)
    worst = report.worst(row.name, values, row.minimum, row.maximum, corners=row.corners)
    return RowResult(row, values, worst, "met" if worst.met else "unmet")


def _first(rows, bench, measure=None):
    for result in rows.values():
        row = result.row
        if row.bench == bench and (measure is None or row.measure == measure) and not row.stretch:
            return result
    return None


def _least(values):
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


class Sizer:
    def __init__(self, spec, targets, tables, passives):
        self.spec = spec
        self.targets = targets
        self.tables = tables
        self.passives = passives
        names = [corner.name for corner in spec.corners]
        for key, name in (("design_corner", targets.design_corner), ("supply_corner", targets.supply_corner)):
            if name not in names:
                raise SizeError(f"{targets.path}: {key} '{name}' is not a corner of {spec.path}")
        self.designer = Designer(tables, passives, targets, spec.corner(targets.design_corner))
        self.frequencies = frequencies(spec)

    def evaluate(self, choices):
        sizes, design = self.designer.design(choices)
        predictions = {corner.name: predict(self.tables, self.passives, sizes, corner, self.frequencies)
                       for corner in self.spec.corners}
        rows = {row.name: _row_result(row, predictions) for row in self.spec.rows}

        headroom, ratios = {}, {}
        for name, prediction in predictions.items():
            points = prediction.op.points
            device = min(circuit.SATURATED, key=lambda device: points[device].headroom)
            headroom[name] = (points[device].headroom, device)
            ratios[name] = (points["M6"].gm + points["M10"].gm) / points["M2"].gm
        evaluation = Evaluation(choices, sizes, design, predictions, rows, [], headroom, ratios)
        evaluation.targets = self.check(evaluation)
        return evaluation

    def check(self, evaluation):
        """every target at its worst corner, with its shortfall relative to the goal, zero where met"""
        targets = self.targets
        predictions = evaluation.predictions
        found = []

        def add(name, value, corner, goal, shortfall, goal_value=None):
            shortfall = max(shortfall, 0.0) if math.isfinite(value) else 0.0
            found.append(Target(name, value, corner, goal, shortfall == 0, goal_value, shortfall))

        margins = {name: prediction.analysis.margins for name, prediction in predictions.items()}
        low, high = targets.phase_margin
        value, corner = _least({name: margin.phase_margin for name, margin in margins.items()})
        add("phase margin", value, corner, f"{low:g} to {high:g} deg", max(low - value, value - high) / low)
        value, corner = _least({name: margin.gain_margin for name, margin in margins.items()})
        add("gain margin", value, corner, f"at least {targets.gain_margin:g} dB",
            (targets.gain_margin - value) / targets.gain_margin)

        ugf = _first(evaluation.rows, "loop", "ugf_mhz")
        if ugf is not None and ugf.row.minimum is not None:
            goal = targets.ugf_ratio * ugf.row.minimum
            add("unity-gain frequency", ugf.worst.least, ugf.worst.least_corner,
                f"{goal:.4g} MHz within {targets.ugf_tolerance * 100:g} %",
                abs(ugf.worst.least / goal - 1) - targets.ugf_tolerance)
        for label, bench, ratio, unit in (("offset sigma", "offset", targets.offset_ratio, "mV"),
                                          ("input noise", "noise", targets.noise_ratio, "nV/rtHz")):
            result = _first(evaluation.rows, bench)
            if result is not None and result.worst is not None and result.row.maximum is not None:
                goal = ratio * result.row.maximum
                add(label, result.worst.worst, result.worst.corner, f"at most {goal:.4g} {unit}",
                    (result.worst.worst - goal) / goal)
        supply = _first(evaluation.rows, "supply")
        if supply is not None and supply.row.maximum is not None:
            goal = targets.supply_ratio * supply.row.maximum
            value = supply.values[targets.supply_corner]
            add("supply current", value, targets.supply_corner, f"at most {goal:.4g} uA", (value - goal) / goal, goal)

        value, corner = _least({name: margin for name, (margin, _) in evaluation.headroom.items()})
        device = evaluation.headroom[corner][1]
        add("headroom", value, f"{corner} ({device})", f"at least {targets.headroom:g} V",
            (targets.headroom - value) / targets.headroom)
        value, corner = _least({name: ceiling(prediction) for name, prediction in predictions.items()})
        add("common-mode ceiling", value, corner, f"above the slew step top, {targets.step_top:g} V",
            (targets.step_top - value) / targets.step_top)
        value, corner = _least(evaluation.ratios)
        add("cascode gm over gm1", value, corner, f"at least {targets.cascode_floor:g}",
            (targets.cascode_floor - value) / targets.cascode_floor)
        return found

    # the next pass's choices, each step driven by its row's worst corner
    def step(self, evaluation):
        targets = self.targets
        choices = evaluation.choices
        changes = {}
        predictions = evaluation.predictions

        # gm1 from the noise row, areas from the offset row
        area_scale = 1.0
        noise = _first(evaluation.rows, "noise")
        if noise is not None and noise.worst is not None and noise.row.maximum is not None:
            goal = (targets.noise_ratio * noise.row.maximum * 1e-9) ** 2
            terms = predictions[noise.worst.corner].noise[noise_frequency(noise.row.measure)][1]
            thermal = sum(value for name, value in terms.items() if name.endswith("thermal"))
            flicker = sum(value for name, value in terms.items() if name.endswith("flicker"))
            if flicker < 0.5 * goal:
                scale = min(max(thermal / (goal - flicker), 0.5), 2.0)
            else:
                scale = 1.2
            changes["tail"] = choices.tail * math.sqrt(scale)
            area_scale = max(1.0, flicker / (0.25 * goal))

        # mirror area costs loop bandwidth through the doublet at gp1, so it is weighted by mirror_cost
        offset = _first(evaluation.rows, "offset")
        if offset is not None and offset.worst is not None and offset.row.maximum is not None:
            goal = targets.offset_ratio * offset.row.maximum * 1e-3 * OFFSET_AIM
            points = predictions[offset.worst.corner].op.points
            weights, costs = {}, {"pair_area": 1.0, "sink_area": 1.0, "mirror_area": choices.mirror_cost}
            for key, name in (("pair_area", "M2"), ("sink_area", "M4"), ("mirror_area", "M8")):
                point = points[name]
                weights[key] = point.gm / points["M2"].gm * self.tables.mismatch(point.kind, point.l)
            total = sum(weight * math.sqrt(costs[key]) for key, weight in weights.items())
            for key, weight in weights.items():
                changes[key] = weight / math.sqrt(costs[key]) * total / goal ** 2 * area_scale
        elif area_scale > 1:
            for key in ("pair_area", "sink_area", "mirror_area"):
                changes[key] = getattr(choices, key) * area_scale

        # cc from the unity-gain row, legs and output stage from the loop
        ugf = _first(evaluation.rows, "loop", "ugf_mhz")
        if ugf is not None and ugf.row.minimum is not None:
            changes["cc"] = choices.cc * ugf.worst.least / (choices.ugf_ratio * ugf.row.minimum)
        found = {target.name: target for target in evaluation.targets}
        low, high = targets.phase_margin
        phase, gain = found["phase margin"].value, found["gain margin"].value
        ratio, output, cost = choices.cascode_ratio, choices.output, choices.mirror_cost
        aim = choices.ugf_ratio
        supply = found.get("supply current")

        # the output current may grow only into what the supply target leaves at its corner, and a
        # sliver of room counts as none so that the steps below it still come
        if supply is None:
            spare = math.inf
        else:
            spare = (supply.goal_value - supply.value) * 1e-6 / predictions[targets.supply_corner].op.currents["output"]
        room = spare > SPARE_LEAST

        shorter = [length for length in LENGTH_STEPS if length < choices.pair_l and length >= PAIR_SHORTEST]
        pair_l = choices.pair_l
        if phase < low:
            deficit = low - phase
            if cost < MIRROR_COST_CAP:
                cost *= 2
            elif shorter:
                pair_l = shorter[-1]
            elif room:
                output *= 1 + min(0.3, deficit / 30, spare)
            elif aim > UGF_RATIO_FLOOR:
                aim = max(aim - 0.05, UGF_RATIO_FLOOR)
        elif phase > high and gain >= targets.gain_margin:
            excess = phase - high
            if output > 0.5 * targets.start["output"]:
                output *= max(0.85, 1 - excess / 60)
            elif aim < targets.ugf_ratio:
                aim = min(aim + 0.05, targets.ugf_ratio)
            elif cost > 1:
                cost /= 2
        if gain < targets.gain_margin and room:
            output *= 1 + min(0.3, (targets.gain_margin - gain) / 20, spare)
        changes["pair_l"] = pair_l
        # the floor holds at every corner, and the design corner's ratio is the one the sizes are drawn for
        floor = targets.cascode_floor * choices.cascode_ratio / min(evaluation.ratios.values())
        changes.update(cascode_ratio=max(ratio, floor), output=output, mirror_cost=cost, ugf_ratio=aim)

        # cascode gates centred between their stacks' limits, the output devices' gm/id lowered where
        # even the centred gate leaves too little room
        def least(names):
            return min(predictions[corner].op.points[name].headroom for corner in predictions for name in names)

        lower, upper = least(("M3", "M4")), least(("M5", "M6"))
        changes["vbn2"] = evaluation.design["vbn2"] + (upper - lower) / 2
        if (upper + lower) / 2 < targets.headroom and least(("M6",)) <= least(("M5",)):
            changes["output_n_gm_id"] = max(choices.output_n_gm_id - 1, OUTPUT_GM_ID_FLOOR)
        lower, upper = least(("M7", "M8")), least(("M9", "M10"))
        changes["vbp2"] = evaluation.design["vbp2"] + (lower - upper) / 2
        if (upper + lower) / 2 < targets.headroom and least(("M10",)) <= least(("M9",)):
            changes["output_p_gm_id"] = max(choices.output_p_gm_id - 1, OUTPUT_GM_ID_FLOOR)

        # MS3 widened until it holds the start-up node low against MS1 at every corner
        least_hold = min(prediction.op.hold for prediction in predictions.values())
        if least_hold < HOLD_RATIO:
            width = evaluation.sizes.devices["MS3"].w
            changes["hold_w"] = snap(width * HOLD_RATIO / least_hold)

        # pair length, shortened while the tail lacks common-mode room
        shorter = [length for length in LENGTH_STEPS if length < changes["pair_l"]]
        if least(("MT", "M1", "M2")) < targets.headroom and shorter:
            changes["pair_l"] = shorter[-1]
        for key, (low, high) in BOUNDS.items():
            if key in changes:
                changes[key] = min(max(changes[key], low), high)
        return replace(choices, **changes)

    def start(self):
        start = self.targets.start
        groups = self.targets.groups
        return Choices(iref=start["iref"], tail=start["tail"], cascode_ratio=start["cascode_ratio"],
                       output=start["output"], cc=start["cc"], pair_l=start["pair_l"], pair_area=600.0,
                       sink_area=400.0, mirror_area=250.0, output_p_gm_id=groups["output_p"]["gm_id"],
                       output_n_gm_id=groups["output_n"]["gm_id"], ugf_ratio=self.targets.ugf_ratio)

    def run(self, stream=None):
        """passes until the targets are met, the choices settle or the count is reached; a settled run
        keeps its last pass unless an earlier one has fewer binding rows unmet, and any other run keeps the
        pass with the fewest binding rows unmet, then the least sum of the targets' relative shortfalls"""
        choices = self.start()
        lines, kept = [], []

        def say(line):
            lines.append(line)
            if stream is not None:
                print(line, file=stream, flush=True)

        for number in range(1, self.targets.passes + 1):
            try:
                evaluation = self.evaluate(choices)
            except (SizeError, CircuitError, TableError, StabilityError, PassiveError, hand.HandError) as error:
                if not kept:
                    raise
                say(f"pass {number}: {error}, so the passes stop")
                break
            say(pass_line(number, evaluation))
            if not kept or score(evaluation) <= score(kept[1]):
                kept = [number, evaluation]
            if all(target.met for target in evaluation.targets):
                break
            following = self.step(evaluation)
            if settled(choices, following):
                say(f"pass {number}: the choices moved by less than {SETTLED:.1%}, so the passes stop")
                if score(evaluation)[0] <= score(kept[1])[0]:
                    kept = [number, evaluation]
                break
            choices = following
        say(f"the sizing keeps pass {kept[0]}")
        self.count, self.kept = number, kept[0]
        return kept[1], lines


def score(evaluation):
    unmet = sum(1 for result in evaluation.rows.values() if not result.row.stretch and result.status != "met")
    return unmet, round(sum(target.shortfall for target in evaluation.targets), 9)


MIRROR_COST_CAP = 16
UGF_RATIO_FLOOR = 1.1
OUTPUT_GM_ID_FLOOR = 4.0
PAIR_SHORTEST = 1.0
SETTLED = 0.005
SPARE_LEAST = 0.02
HOLD_RATIO = 4.0

# the areas are drawn for a little less offset than the target, because the gm ratios move under them
OFFSET_AIM = 0.98

# a pass never leaves these, so that an unreachable row cannot drive the sizes off the tables
BOUNDS = {"tail": (5e-6, 400e-6), "output": (20e-6, 1e-3), "cc": (0.2e-12, 40e-12), "pair_area": (20.0, 20000.0),
          "sink_area": (20.0, 20000.0), "mirror_area": (20.0, 20000.0)}
LENGTH_STEPS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


def settled(before, after):
    for name in before.__dataclass_fields__:
        old, new = getattr(before, name), getattr(after, name)
        if old is None or new is None:
            if old is not new:
                return False
        elif abs(new - old) > SETTLED * max(abs(old), 1e-30):
            return False
    return True


def pass_line(number, evaluation):
    choices = evaluation.choices
    unmet = [target.name for target in evaluation.targets if not target.met]
    shown = "; ".join(f"{target.name} {target.value:.4g} ({target.corner})" for target in evaluation.targets)
    return (f"pass {number}: tail {choices.tail * 1e6:.4g} uA, cascode ratio {choices.cascode_ratio:.3g}, "
            f"output {choices.output * 1e6:.4g} uA, cc {choices.cc * 1e12:.4g} pF, pair l {choices.pair_l:g} um, "
            f"mirror cost {choices.mirror_cost:g}, ugf aim {choices.ugf_ratio:.3g} | "
            f"{shown} | {'targets met' if not unmet else 'short: ' + ', '.join(unmet)}")


# the sizing file and the report

FIGURES = 4


def rounded(value):
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise SizeError(f"a figure of the sizing is {value}, not a finite number")
        return float(f"{value:.{FIGURES}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return rounded(float(value))


def _loop_record(analysis):
    margins = analysis.margins
    poles = [value for value in analysis.poles if value.imag >= 0]
    return {
        "dc_gain_db": margins.dc_gain_db, "ugf_mhz": margins.unity_gain_frequency / 1e6,
        "pm_deg": margins.phase_margin, "pm_at_mhz": margins.phase_margin_frequency / 1e6,
        "gm_db": margins.gain_margin if math.isfinite(margins.gain_margin) else None,
        "crossings_mhz": [value / 1e6 for value in margins.crossings],
        "poles_mhz": [[value.real / (2 * math.pi * 1e6), value.imag / (2 * math.pi * 1e6)]
                      for value in sorted(poles, key=abs)[:6]],
        "note": margins.note,
    }


def _corner_record(evaluation, name):
    prediction = evaluation.predictions[name]
    op, corner = prediction.op, prediction.corner
    devices = {}
    for key, point in op.points.items():
        devices[key] = {"id": point.id, "gm": point.gm, "gds": point.gds, "vgs": point.vgs, "vds": point.vds,
                        "vsb": point.vsb, "vdsat": point.vdsat, "headroom": point.headroom}
    return {
        "process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "res": corner.res, "cap": corner.cap,
        "cload": corner.cload, "vcm": corner.vcm, "rb_ohm": op.rb, "cc_f": prediction.compensation,
        "nodes": op.nodes, "currents": op.currents, "loop": _loop_record(prediction.analysis),
        "noise_nv": {f"{frequency:g}": value[0] * 1e9 for frequency, value in prediction.noise.items()},
        "offset_mv": prediction.offset * 1e3, "offset_terms_mv2": {key: value * 1e6 for key, value in
                                                                  prediction.offset_terms.items()},
        "noise_terms_nv2": {key: value * 1e18 for key, value in
                            prediction.noise[max(prediction.noise)][1].items()},
        "slew_vus": prediction.slew / 1e6, "pair_gm_id": op.points["M2"].gm_id,
        "cm_ceiling": ceiling(prediction), "startup_hold": op.hold,
        "cascode_ratio": evaluation.ratios[name],
        "notes": prediction.notes,
        "devices": devices,
        "tightest": {"device": evaluation.headroom[name][1], "headroom": evaluation.headroom[name][0]},
    }


def _device_record(name, size):
    kind, drain, gate, source, body = circuit.DEVICES[name]
    drain_area, source_area, drain_perimeter, source_perimeter = circuit.diffusion(size.w, size.nf)
    return {"kind": kind, "w": size.w, "l": size.l, "nf": size.nf, "ad": drain_area, "as": source_area,
            "pd": drain_perimeter, "ps": source_perimeter, "drain": drain, "gate": gate, "source": source,
            "body": body}


def record(evaluation, spec, targets, lines):
    sizes = evaluation.sizes
    typical = spec.corner(targets.design_corner)
    rows = {}
    for name, result in evaluation.rows.items():
        row = result.row
        entry = {"figure": row.figure, "min": row.minimum, "max": row.maximum, "unit": row.unit,
                 "stretch": row.stretch, "status": result.status, "values": result.values}
        if result.worst is not None:
            worst = result.worst
            entry.update(worst=worst.worst, corner=worst.corner, least=worst.least, least_corner=worst.least_corner,
                         greatest=worst.greatest, greatest_corner=worst.greatest_corner, margin=worst.margin)
        rows[name] = entry
    corners = {}
    for corner in spec.corners:
        corners[corner.name] = _corner_record(evaluation, corner.name)
    return rounded({
        "generator": "icepole size",
        "specification": str(spec.path),
        "targets": targets.path,
        "significant_figures": FIGURES,
        "passes": lines,
        "choices": {key: getattr(evaluation.choices, key) for key in evaluation.choices.__dataclass_fields__},
        "devices": {name: _device_record(name, size) for name, size in sizes.devices.items()},
        "pair": {"rows": sizes.pair_rows, "finger": sizes.devices["M1"].w / sizes.devices["M1"].nf,
                 "dummy_fingers": PAIR_DUMMY_FINGERS, "dummy_rows": PAIR_DUMMY_ROWS},
        "passives": {
            "cc": {"w": sizes.cc.w, "l": sizes.cc.l, "count": sizes.cc.count,
                   "total_typ_f": evaluation.predictions[typical.name].compensation},
            "rb": {"width": sizes.rb.width, "length": sizes.rb.length,
                   "ohm_typ": evaluation.predictions[typical.name].op.rb},
        },
        "design": evaluation.design,
        "targets_met": [{"name": target.name, "value": target.value if math.isfinite(target.value) else None,
                         "corner": target.corner, "goal": target.goal, "met": target.met}
                        for target in evaluation.targets],
        "rows": rows,
        "corners": corners,
    })


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _shown(value, digits=FIGURES):
    if value is None:
        return "-"
    text = f"{value:#.{digits}g}"
    return text[:-1] if text.endswith(".") else text


def pole_lines(evaluation, targets, tables, passives):
    """the document's pole relations with the sizing's figures at the design corner, beside its worked example"""
    name = targets.design_corner
    prediction = evaluation.predictions[name]
    op = prediction.op
    points = op.points
    devices = circuit.small_signal(tables, evaluation.sizes, op)
    loop = circuit.loop_passives(passives, evaluation.sizes, op.environment)
    c1 = (devices["M2"]["cdb"] + devices["M2"]["cgd"] + devices["M4"]["cdb"] + devices["M4"]["cgd"]
          + devices["M6"]["csb"] + devices["M6"]["cgs"] + loop["cc1_bottom"])
    gm2 = points["MOP"].gm + points["MON"].gm
    gmc = points["M6"].gm
    ro = {key: 1 / points[key].gds for key in ("M4", "M6", "M8", "M10", "MOP", "MON")}
    rocas_n = hand.cascode_resistance(points["M6"].gm, ro["M6"], ro["M4"])
    rocas_p = hand.cascode_resistance(points["M10"].gm, ro["M10"], ro["M8"])
    cc = prediction.compensation
    r1 = hand.parallel(rocas_n, rocas_p)
    r2 = hand.parallel(ro["MOP"], ro["MON"])
    figures = hand.EXAMPLE_FIGURES
    model = [value for value in prediction.analysis.poles if value.imag >= 0]
    model = sorted(model, key=abs)
    shown = ", ".join(f"{abs(value) / (2 * math.pi * 1e6):.4g}" for value in model[1:4])
    rows = [
        ("fp1, dominant", f"{hand.dominant_pole(gm2, r1, r2, cc) / 1e3:.4g} kHz",
         f"{abs(model[0]) / (2 * math.pi * 1e3):.4g} kHz", f"{figures['fp1'] / 1e3:.0f} kHz"),
        ("fp2,3 without load", f"{hand.nondominant_pair(gm2, gmc, cc, c1) / 1e6:.4g} MHz", "-",
         f"{figures['fp23'] / 1e9:.2f} GHz"),
        ("fp2,3 with the load", f"{hand.nondominant_pair_loaded(gm2, gmc, c1, op.environment.cload) / 1e6:.4g} MHz",
         f"{shown} MHz (next three, magnitude)", "not given"),
        ("C1 at x2", f"{c1 * 1e15:.4g} fF", "-", f"{figures['c1'] * 1e15:.0f} fF"),
        ("Cc", f"{cc * 1e15:.4g} fF", "-", "not given"),
    ]
    return _table(("figure", f"relation, sizing at {name}", "stability model", "document example"), rows)


def report_lines(evaluation, spec, targets, tables, passives, lines, count, kept):
    results = [result.worst for result in evaluation.rows.values() if result.worst is not None]
    units = {result.row.name: result.row.unit for result in evaluation.rows.values()}
    text = [f"# sizing of opamp", "",
            f"Sized by `icepole size {spec.path}` with the targets of `{targets.path}` in {count} passes, "
            f"keeping pass {kept}.", ""]
    text += ["## rows at the worst corner", ""] + report.table(results, units) + [""]
    status = _table(("row", "binds", "status"),
                    [(name, "no" if result.row.stretch else "yes", result.status)
                     for name, result in evaluation.rows.items()])
    text += status + [""]
    text += ["## targets", ""]
    text += _table(("target", "value", "corner", "goal", "met"),
                   [(target.name, _shown(target.value), target.corner, target.goal, "yes" if target.met else "no")
                    for target in evaluation.targets]) + [""]
    text += ["## corners", ""]
    rows = []
    for name, prediction in evaluation.predictions.items():
        margin, device = evaluation.headroom[name]
        currents = prediction.op.currents
        rows.append((name, _shown(evaluation.ratios[name], 3), f"{device} {_shown(margin, 3)} V",
                     _shown(currents["iref"] * 1e6), _shown(currents["tail"] * 1e6), _shown(currents["leg"] * 1e6),
                     _shown(currents["output"] * 1e6), _shown(currents["supply"] * 1e6)))
    text += _table(("corner", "cascode gm / gm1", "tightest headroom", "iref uA", "tail uA", "leg uA",
                    "output uA", "supply uA"), rows) + [""]
    rows = []
    for name, prediction in evaluation.predictions.items():
        points = prediction.op.points
        rows.append((name, _shown(points["M2"].gm_id, 3), _shown(ceiling(prediction), 3),
                     _shown(points["MOP"].id / prediction.op.currents["stack_p"], 3),
                     _shown(points["MS1"].id * 1e6, 3), _shown(prediction.op.hold, 3),
                     _shown(points["MS2"].id * 1e9, 3)))
    text += ["The common-mode ceiling is the input level at which the tail runs out of room. The output ratio is "
             "the quiescent current of MOP over the current of its translinear stack. MS3 over MS1 is the current "
             "MS3 can sink with the start-up node at 0.1 V, the tables' least VDS, over the current of MS1. Where "
             "it is above 1 the node sits below 0.1 V, and the leak of MS2 is taken there as an upper bound.", ""]
    text += _table(("corner", "pair gm/ID", "common-mode ceiling V", "output ratio", "MS1 uA", "MS3 over MS1",
                    "MS2 leak nA"), rows) + [""]
    text += ["## poles", ""] + pole_lines(evaluation, targets, tables, passives) + [""]
    text += ["## passes", ""] + [f"    {line}" for line in lines] + [""]
    return text


def summary_lines(evaluation):
    binding = [result for result in evaluation.rows.values() if not result.row.stretch]
    unmet = [result.row.name for result in binding if result.status != "met"]
    stretch = [result.row.name for result in evaluation.rows.values()
               if result.row.stretch and result.status != "met"]
    short = [target.name for target in evaluation.targets if not target.met]
    lines = [f"binding rows predicted met: {len(binding) - len(unmet)} of {len(binding)}"]
    if unmet:
        lines.append("binding rows unmet or without a prediction: " + ", ".join(
            f"{name} ({evaluation.rows[name].status})" for name in unmet))
    if stretch:
        lines.append("stretch rows unmet or without a prediction: " + ", ".join(stretch))
    if short:
        lines.append("targets short: " + ", ".join(short))
    return lines


def main(args):
    from icepole import spec as specification
    from icepole.passives import Passives
    from icepole.tables import Tables

    try:
        spec = specification.read(args.spec)
        targets = read_targets(args.targets)
        tables = Tables(args.tables)
        passives = Passives(args.tables)
        specification.check_coverage(spec, tables, passives)
        sizer = Sizer(spec, targets, tables, passives)
        evaluation, lines = sizer.run(stream=sys.stdout)
        sizing = record(evaluation, spec, targets, lines)
        text = report_lines(evaluation, spec, targets, tables, passives, lines, sizer.count, sizer.kept)
    except (SpecError, SizeError, TableError, PassiveError, CircuitError, StabilityError, report.ReportError,
            hand.HandError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    files.write_whole(args.out, json.dumps(sizing, indent=1, sort_keys=False) + "\n")
    files.write_whole(args.report, "\n".join(text) + "\n")
    print()
    print("\n".join(text[4:text.index("## passes")]))
    for line in summary_lines(evaluation):
        print(line)
    print(f"sizing written to {args.out}, report to {args.report}")
    return 0
