import json
import math
import sys
from dataclasses import dataclass, replace

from icepole import circuit, files, hand, report
from icepole.circuit import CircuitError, Sizes
from icepole.design import Choices, Designer, LENGTH_STEPS, snap
from icepole.passives import PassiveError
from icepole.predict import Target, ceiling, first_row, frequencies, least, noise_frequency, predict, row_result
from icepole.record import record
from icepole.sizing_report import report_lines, summary_lines
from icepole.spec import SpecError
from icepole.stability import StabilityError
from icepole.tables import TableError
from icepole.targets import SizeError, read_targets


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
        rows = {row.name: row_result(row, predictions) for row in self.spec.rows}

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
        value, corner = least({name: margin.phase_margin for name, margin in margins.items()})
        add("phase margin", value, corner, f"{low:g} to {high:g} deg", max(low - value, value - high) / low)
        value, corner = least({name: margin.gain_margin for name, margin in margins.items()})
        add("gain margin", value, corner, f"at least {targets.gain_margin:g} dB",
            (targets.gain_margin - value) / targets.gain_margin)

        ugf = first_row(evaluation.rows, "loop", "ugf_mhz")
        if ugf is not None and ugf.row.minimum is not None:
            goal = targets.ugf_ratio * ugf.row.minimum
            add("unity-gain frequency", ugf.worst.least, ugf.worst.least_corner,
                f"{goal:.4g} MHz within {targets.ugf_tolerance * 100:g} %",
                abs(ugf.worst.least / goal - 1) - targets.ugf_tolerance)
        for label, bench, ratio, unit in (("offset sigma", "offset", targets.offset_ratio, "mV"),
                                          ("input noise", "noise", targets.noise_ratio, "nV/rtHz")):
            result = first_row(evaluation.rows, bench)
            if result is not None and result.worst is not None and result.row.maximum is not None:
                goal = ratio * result.row.maximum
                add(label, result.worst.worst, result.worst.corner, f"at most {goal:.4g} {unit}",
                    (result.worst.worst - goal) / goal)
        supply = first_row(evaluation.rows, "supply")
        if supply is not None and supply.row.maximum is not None:
            goal = targets.supply_ratio * supply.row.maximum
            value = supply.values[targets.supply_corner]
            add("supply current", value, targets.supply_corner, f"at most {goal:.4g} uA", (value - goal) / goal, goal)

        value, corner = least({name: margin for name, (margin, _) in evaluation.headroom.items()})
        device = evaluation.headroom[corner][1]
        add("headroom", value, f"{corner} ({device})", f"at least {targets.headroom:g} V",
            (targets.headroom - value) / targets.headroom)
        value, corner = least({name: ceiling(prediction) for name, prediction in predictions.items()})
        add("common-mode ceiling", value, corner, f"above the slew step top, {targets.step_top:g} V",
            (targets.step_top - value) / targets.step_top)
        value, corner = least(evaluation.ratios)
        add("cascode gm over gm1", value, corner, f"at least {targets.cascode_floor:g}",
            (targets.cascode_floor - value) / targets.cascode_floor)
        costs = {name: max(prediction.line_costs.values()) for name, prediction in predictions.items()}
        corner = max(costs, key=costs.get)
        line = max(predictions[corner].line_costs, key=predictions[corner].line_costs.get)
        add("bias line cost", costs[corner], f"{corner} ({line})", f"at most {LINE_COST:g} deg",
            (costs[corner] - LINE_COST) / LINE_COST)
        return found

    # the next pass's choices, each step driven by its row's worst corner
    def step(self, evaluation):
        targets = self.targets
        choices = evaluation.choices
        changes = {}
        predictions = evaluation.predictions

        # gm1 from the noise row, areas from the offset row
        area_scale = 1.0
        noise = first_row(evaluation.rows, "noise")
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
        offset = first_row(evaluation.rows, "offset")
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
        ugf = first_row(evaluation.rows, "loop", "ugf_mhz")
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
        # the floor holds at every corner and the design corner's ratio is the one the sizes are drawn for;
        # a cascode pushed into triode at one corner lowers that corner's ratio, so the ratio climbs in steps
        # while the gate lines move
        floor = targets.cascode_floor * choices.cascode_ratio / min(evaluation.ratios.values())
        ratio = max(ratio, min(floor, ratio * CASCODE_STEP))
        if supply is not None and not supply.met:
            ratio = max(ratio * max(supply.goal_value / supply.value, 1 / CASCODE_STEP), min(floor, ratio))
        changes.update(cascode_ratio=ratio, output=output, mirror_cost=cost, ugf_ratio=aim)

        # cascode gates centred between their stacks' limits, the output devices' gm/id lowered where
        # even the centred gate leaves too little room
        def tightest(names):
            return min(predictions[corner].op.points[name].headroom for corner in predictions for name in names)

        lower, upper = tightest(("M3", "M4")), tightest(("M5", "M6"))
        changes["vbn2"] = evaluation.design["vbn2"] + (upper - lower) / 2
        if (upper + lower) / 2 < targets.headroom and tightest(("M6",)) <= tightest(("M5",)):
            changes["output_n_gm_id"] = max(choices.output_n_gm_id - 1, OUTPUT_GM_ID_FLOOR)
        lower, upper = tightest(("M7", "M8")), tightest(("M9", "M10"))
        changes["vbp2"] = evaluation.design["vbp2"] + (lower - upper) / 2
        if (upper + lower) / 2 < targets.headroom and tightest(("M10",)) <= tightest(("M9",)):
            changes["output_p_gm_id"] = max(choices.output_p_gm_id - 1, OUTPUT_GM_ID_FLOOR)

        # a bypass capacitor on every line whose impedance costs more than its share of phase margin
        changes["bypass"] = bypass_step(choices.bypass, predictions)

        # MS3 widened until it holds the start-up node low against MS1 at every corner
        least_hold = min(prediction.op.hold for prediction in predictions.values())
        if least_hold < HOLD_RATIO:
            width = evaluation.sizes.devices["MS3"].w
            changes["hold_w"] = snap(width * HOLD_RATIO / least_hold)

        # pair length, shortened while the tail lacks common-mode room
        shorter = [length for length in LENGTH_STEPS if length < changes["pair_l"]]
        if tightest(("MT", "M1", "M2")) < targets.headroom and shorter:
            changes["pair_l"] = shorter[-1]
        for key, (low, high) in BOUNDS.items():
            if key in changes:
                changes[key] = min(max(changes[key], low), high)
        return replace(choices, **changes)

    def levers(self, evaluation):
        """where each of the passes' levers stands in an evaluation, as sentences for the report"""
        choices, targets = evaluation.choices, self.targets
        predictions = evaluation.predictions
        found = {target.name: target for target in evaluation.targets}
        said = []
        supply = found.get("supply current")
        if supply is not None:
            said.append(f"The supply current at {targets.supply_corner} is {supply.value:.4g} uA against the "
                        f"target's {supply.goal_value:.4g} uA, so the output current and the legs "
                        f"{'may grow no further' if supply.value >= supply.goal_value * (1 - SPARE_LEAST) else 'have room'}.")
        said.append(f"The unity-gain aim is {choices.ugf_ratio:.3g} times its limit"
                    f"{', its floor' if choices.ugf_ratio <= UGF_RATIO_FLOOR else ''}; a smaller Cc raises the "
                    f"unity-gain frequency and lowers the phase margin.")
        said.append(f"The mirror's area is weighted by {choices.mirror_cost:g}"
                    f"{', its cap' if choices.mirror_cost >= MIRROR_COST_CAP else ''}, and the pair's length is "
                    f"{choices.pair_l:g} um{', the shortest it may take' if choices.pair_l <= PAIR_SHORTEST else ''}.")
        for key, (low, high) in BOUNDS.items():
            value = getattr(choices, key)
            if value >= high or value <= low:
                said.append(f"The choice {key} sits at its bound, {value:.4g}.")
        worst = max(predictions, key=lambda name: predictions[name].offset)
        terms = predictions[worst].offset_terms
        total = sum(terms.values())
        shares = [f"{100 * terms[key] / total:.0f} %" for key in ("pair", "sink", "mirror")]
        areas = [f"{getattr(choices, key):.4g}" for key in ("pair_area", "sink_area", "mirror_area")]
        said.append(f"The offset sigma at {worst} is {predictions[worst].offset * 1e3:.4g} mV; the pair, the sinks "
                    f"and the mirror give {shares[0]}, {shares[1]} and {shares[2]} of its variance, at areas of "
                    f"{areas[0]}, {areas[1]} and {areas[2]} um2.")
        return said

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

# phase margin that one bias line's impedance may cost, and the cost a bypass capacitor is sized for
LINE_COST = 0.5
LINE_AIM = 0.3
BYPASS_FIRST = 4
BYPASS_GROWTH = 2.0
BYPASS_MOST = 160
CASCODE_STEP = 1.1
SPARE_LEAST = 0.02
HOLD_RATIO = 4.0

# the areas are drawn for a little less offset than the target, because the gm ratios move under them
OFFSET_AIM = 0.98

# a pass never leaves these, so that an unreachable row cannot drive the sizes off the tables
BOUNDS = {"tail": (5e-6, 400e-6), "output": (20e-6, 1e-3), "cc": (0.2e-12, 40e-12), "pair_area": (20.0, 20000.0),
          "sink_area": (20.0, 20000.0), "mirror_area": (20.0, 20000.0)}


def bypass_step(bypass, predictions):
    """fingers of each line's bypass capacitor for the next pass; a line over its cost gets a first
    capacitor or a larger one, in proportion to its cost, and none ever shrinks, so the passes settle"""
    counts = dict(bypass)
    for line in circuit.LINES:
        missing = [name for name, prediction in predictions.items() if line not in prediction.line_costs]
        if missing:
            raise SizeError(f"{missing[0]}: no cost of the line {line}")
        cost = max(prediction.line_costs[line] for prediction in predictions.values())
        if cost <= LINE_COST:
            continue
        count = counts.get(line, 0)
        counts[line] = BYPASS_FIRST if count == 0 else min(math.ceil(count * min(cost / LINE_AIM, BYPASS_GROWTH)),
                                                             BYPASS_MOST)
    return tuple(sorted(counts.items()))


def settled(before, after):
    for name in before.__dataclass_fields__:
        old, new = getattr(before, name), getattr(after, name)
        if isinstance(old, tuple) or isinstance(new, tuple):
            if old != new:
                return False
        elif old is None or new is None:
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
            f"mirror cost {choices.mirror_cost:g}, ugf aim {choices.ugf_ratio:.3g}, "
            f"bypass {', '.join(f'{line} {count}' for line, count in choices.bypass) or 'none'} | "
            f"{shown} | {'targets met' if not unmet else 'short: ' + ', '.join(unmet)}")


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
        text = report_lines(evaluation, spec, targets, tables, passives, lines, sizer.count, sizer.kept,
                            sizer.levers(evaluation))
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
