import math

from icepole import circuit
from icepole.design import PAIR_DUMMY_FINGERS, PAIR_DUMMY_ROWS
from icepole.predict import ceiling
from icepole.targets import SizeError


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
        devices[key] = {"id": point.id, "isub": point.isub, "gm": point.gm, "gds": point.gds, "vgs": point.vgs, "vds": point.vds,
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
        "line_costs_deg": prediction.line_costs,
        "notes": prediction.notes,
        "devices": devices,
        "tightest": {"device": evaluation.headroom[name][1], "headroom": evaluation.headroom[name][0]},
    }


def _device_record(name, size):
    kind, drain, gate, source, body = {**circuit.DEVICES, **circuit.BYPASS}[name]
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
