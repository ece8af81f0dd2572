import math
import re
from dataclasses import dataclass

from icepole import circuit, hand, report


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
    line_costs: dict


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
    analysis = circuit.loop(tables, passives, sizes, op, lines=circuit.LINES)
    pair, sink, mirror = (_device(tables, op, name, corner.name, notes) for name in ("M2", "M4", "M8"))
    noise = {frequency: hand.input_noise(pair, sink, mirror, frequency, corner.temp) for frequency in frequencies}
    offset, offset_terms = hand.offset_sigma(pair, sink, mirror)
    compensation = circuit.compensation(passives, sizes, corner)
    slew = hand.slew_rate(op.currents["tail"], compensation)
    return Prediction(corner, op, analysis, noise, offset, offset_terms, slew, compensation, notes,
                      analysis.line_costs)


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


def row_result(row, predictions):
    values = {name: relation(row, predictions[name]) for name in row.corners}
    if any(value is None for value in values.values()):
        status = NO_PREDICTION
        return RowResult(row, {name: None for name in row.corners}, None, status)
    worst = report.worst(row.name, values, row.minimum, row.maximum, corners=row.corners)
    return RowResult(row, values, worst, "met" if worst.met else "unmet")


def first_row(rows, bench, measure=None):
    for result in rows.values():
        row = result.row
        if row.bench == bench and (measure is None or row.measure == measure) and not row.stretch:
            return result
    return None


def least(values):
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner
