import math

from icepole import circuit, hand, report
from icepole.predict import ceiling
from icepole.record import FIGURES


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
    c1 = (devices["M2"]["cdd"] + devices["M2"]["cdb"] + devices["M4"]["cdd"] + devices["M4"]["cdb"]
          + devices["M6"]["css"] + devices["M6"]["csb"] + loop["cc1_bottom"])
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


def line_lines(evaluation, targets):
    """phase margin that each bias line's impedance costs at every corner, and the bypass capacitors"""
    text = ["Phase margin in degrees that each line's impedance costs, the margin with the line held at AC ground "
            "less the margin with it free.", ""]
    rows = [(name,) + tuple(_shown(prediction.line_costs[line], 2) for line in circuit.LINES)
            for name, prediction in evaluation.predictions.items()]
    text += _table(("corner",) + circuit.LINES, rows) + [""]
    typical = evaluation.predictions[targets.design_corner].op.points
    rows = []
    for line, count in evaluation.choices.bypass:
        name = "MC" + line.upper()
        size = evaluation.sizes.devices[name]
        kind, rail = circuit.BYPASS[name][0], circuit.BYPASS[name][1]
        rows.append((line, name, kind, rail, count, f"{size.w:g}/{size.l:g}", _shown(typical[name].cgg * 1e12, 3)))
    if rows:
        text += _table(("line", "device", "kind", "to", "fingers", "w/l um", f"pF at {targets.design_corner}"), rows)
    else:
        text.append("No line needs a bypass capacitor.")
    return text


def unmet_lines(evaluation, levers):
    """each binding row left unmet, with its best figure and where the trades that bear on it stand"""
    text = []
    for name, result in evaluation.rows.items():
        if result.row.stretch or result.status == "met":
            continue
        text += [f"### {name}", ""]
        if result.worst is None:
            text += ["The sizer has no relation for this row, so it stays unmet until a bench measures it.", ""]
            continue
        worst = result.worst
        limit = result.row.minimum if result.row.minimum is not None else result.row.maximum
        text += [f"Best figure {_shown(worst.worst)} {result.row.unit} at {worst.corner}, against the limit of "
                 f"{_shown(limit)} {result.row.unit}.", ""] + levers + [""]
    return text


def report_lines(evaluation, spec, targets, tables, passives, lines, count, kept, levers=()):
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
    unmet = unmet_lines(evaluation, list(levers))
    if unmet:
        text += ["## rows the sizing cannot meet", ""] + unmet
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
    text += ["## bias lines", ""] + line_lines(evaluation, targets) + [""]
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
