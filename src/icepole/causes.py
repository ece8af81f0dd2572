import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from icepole import characterise, check, circuit, files, hand, handcheck, isolated, stability
from icepole.characterise import CharacteriseError
from icepole.model import Model, ModelError
from icepole.raw import RawError
from icepole.schema import KINDS
from icepole.stability import StabilityError
from icepole.tables import TableError


class CauseError(Exception):
    pass


def _number(where, table, key):
    try:
        return check._entry(where, table, key)
    except check.CheckError as error:
        raise CauseError(str(error)) from None


# the steps from the sizer's model to the bench, one kind of figure at a time

STEPS = ("sized", "operating point", "conductances", "capacitances")
STEP_TEXT = {
    "sized": "the sizer's own operating point, tables and the schematic's passives, with every node of the block but "
             "the start-up node a node of the model, bias lines included, the sizing's bypass devices on their lines, "
             "and the slope of isub in vds flowing from drain to body; the model takes the loop by a voltage and a "
             "current injection, as the loop bench does",
    "operating point": "the tables read at the node voltages of the operating-point bench",
    "conductances": "gm, gmb, the drain's terminal conductance and the slope of isub in it of each device simulated "
                    "alone at that bias, the tables' capacitances",
    "capacitances": "the charge block of gate, drain and source with the overlaps, and the junctions, of each device "
                    "and bypass device simulated alone at that bias, from ngspice's whole charge matrix",
}
# figure, unit, attribute of the stability model's margins, key of the sizing's loop record
LOOP = (("dc_gain", "dB", "dc_gain_db", "dc_gain_db"),
        ("unity_gain_frequency", "MHz", "unity_gain_frequency", "ugf_mhz"),
        ("phase_margin", "deg", "phase_margin", "pm_deg"),
        ("gain_margin", "dB", "gain_margin", "gm_db"))
RESIDUAL = "an element the model lacks"

# the loop is broken at the gate of M1, as in the stability model
BREAK = stability.DRIVE
PIN, LOAD = "out", "load"
WHOLE_GROUNDS = ("0", "vdd", "vss", "inp")
WHOLE = {name: terminals[1:] for name, terminals in circuit.DEVICES.items()}
BYPASS = {name: terminals[1:] for name, terminals in circuit.BYPASS.items()}


def _figure(margins, key):
    value = getattr(margins, key)
    return value / 1e6 if key == "unity_gain_frequency" else value


def substrate_slope(values):
    """the slope of isub in vds, the drain's terminal conductance less the channel's"""
    return max(values["gds_terminal"] - values["gds_channel"], 0.0)


def charge_network(figures, terminals, grounds, passives, rb=None, substrate=False):
    """devices with ngspice's conductances and whole charge matrix, each capacitance as dQ/dV of its own terminal;
    with substrate, the slope of isub flows from drain to body. The loop is open at out as the loop bench opens
    it, between the amplifier's side (PIN) and the load's (LOAD), which also drives the inverting input."""
    network = stability.Network(grounds)
    for name, nets in terminals.items():
        values = figures[name]
        d, g, s, b = (PIN if net == stability.OUTPUT else LOAD if net == BREAK else net for net in nets)
        network.vccs(d, s, g, s, values["gm"], f"{name} gm")
        if s != b:
            network.vccs(d, s, b, s, values["gmbs"], f"{name} gmb")
        network.conductance(d, s, values["gds"], f"{name} gds")
        if substrate:
            network.vccs(d, b, d, s, substrate_slope(values), f"{name} isub")
        charged = {"d": d, "g": g, "s": s, "b": b}
        for key, value in values["matrix"].items():
            network.transcapacitance(charged[key[0]], charged[key[1]], value, f"{name} c{key}")
        for (first, second), key in ((("g", "s"), "cgso"), (("g", "d"), "cgdo"), (("g", "b"), "cgbo"),
                                     (("d", "b"), "capbd"), (("s", "b"), "capbs")):
            network.capacitance(charged[first], charged[second], values[key], f"{name} {key}")
    if rb is not None:
        network.conductance("rb", "vss", 1 / rb, "rb")
    network.capacitance(PIN, "x2", passives["cc1"] + passives["cc1_coupling"], "cc1")
    network.capacitance(PIN, "y2", passives["cc2"] + passives["cc2_coupling"], "cc2")
    network.capacitance("x2", "0", passives["cc1_bottom"], "cc1_bottom")
    network.capacitance("y2", "0", passives["cc2_bottom"], "cc2_bottom")
    network.capacitance(LOAD, "0", passives["cload"], "cload")
    return network


def network_margins(network, corner):
    try:
        frequency = stability.grid()
        return stability.margins(frequency, stability.loop_gain(network, frequency, LOAD, PIN), corner)
    except StabilityError as error:
        raise CauseError(f"{corner}: {error}") from None


@dataclass
class Chain:
    figure: str
    corner: str
    unit: str
    values: dict
    bench: float

    def changes(self):
        """the change at each step after the first, and what is left to the bench"""
        steps = list(self.values)
        found = {step: self.values[step] - self.values[before] for before, step in zip(steps, steps[1:])}
        found[RESIDUAL] = self.bench - self.values[steps[-1]]
        return found

    def cause(self):
        """the step that moves the figure most toward the bench, the first of equal ones"""
        changes = self.changes()
        gap = self.bench - self.values[next(iter(self.values))]
        toward = {step: change for step, change in changes.items() if change * gap > 0} or changes
        return max(toward, key=lambda step: abs(toward[step]))


def schematic_passives(model, corner):
    """the loop's passives as the schematic holds them, and the beta multiplier's resistance"""
    schematic = model.passives_of(corner)
    return schematic, schematic["rb"]


def bypassed(model):
    """the sizing's bypass devices"""
    return tuple(name for name in circuit.BYPASS if name in model.sizes.devices)


# each entry of the model's charge block, with the overlap that ngspice keeps apart from the intrinsic matrix
OVERLAPS = {"gg": ("cgso", "cgdo", "cgbo"), "gd": ("cgdo",), "gs": ("cgso",), "dg": ("cgdo",), "dd": ("cgdo",),
            "ds": (), "sg": ("cgso",), "sd": (), "ss": ("cgso",)}
ALONE = ("gm", "gds", "gmbs", "gds_channel", "gds_terminal", "matrix", "cgso", "cgdo", "cgbo", "capbd", "capbs")


def alone_small_signal(figures, bypass=()):
    """the simulated devices and the named bypass devices in the model's form: the charge block of gate, drain and
    source from ngspice's whole matrix and the overlaps, capbd and capbs as the junctions, and gds the terminal
    conductance as charge_network stamps it"""
    devices = {}
    for name, (_, _, s, b) in (stability.FOLLOWER | {name: BYPASS[name] for name in bypass}).items():
        values = figures.get(name)
        if not isinstance(values, dict):
            raise CauseError(f"no figures of {name}")
        missing = [key for key in ALONE if key not in values]
        missing += [f"matrix {key}" for key in OVERLAPS if key not in values.get("matrix", {})]
        if missing:
            raise CauseError(f"{name}: no {missing[0]}")
        devices[name] = {"gm": values["gm"], "gds": values["gds"], "gsub": substrate_slope(values),
                         "gmb": values["gmbs"] if s != b else 0.0, "cdb": values["capbd"], "csb": values["capbs"]}
        devices[name]["gds"] += devices[name]["gsub"]
        # a bypass device's drain, source and body share its rail, so its conductances carry nothing, as in the
        # sizer's model, and a gm printed just below zero at its vds of 0 cannot stop the model
        if name in BYPASS:
            devices[name].update(gm=0.0, gds=0.0, gsub=0.0, gmb=0.0)
        for key, overlaps in OVERLAPS.items():
            derivative = values["matrix"][key]
            devices[name][f"c{key}"] = ((derivative if key[0] == key[1] else -derivative)
                                        + sum(values[overlap] for overlap in overlaps))
    return devices


def loop_steps(model, corner, run, figures, op=None):
    """the loop's figures at each step from the sizer's model, at its operating point op, to the model of the
    devices simulated alone"""
    sized = model.small_signal(model.operating_point(corner) if op is None else op)
    at_bias = model.small_signal(model.at_nodes(corner, run.nodes))
    alone = alone_small_signal(figures, bypassed(model))
    conductances = {name: dict(values, **{key: alone[name][key] for key in ("gm", "gds", "gsub", "gmb")})
                    for name, values in at_bias.items()}

    margins = {
        "sized": model.margins(corner, sized),
        "operating point": model.margins(corner, at_bias),
        "conductances": model.margins(corner, conductances),
        "capacitances": model.margins(corner, alone),
    }
    return {key: {step: _figure(value, attribute) for step, value in margins.items()}
            for key, _, attribute, _ in LOOP}


# the bias lines and the inner nodes of the bias cell, which a line held by a large capacitor holds too
LINES = ("vbp", "vbn", "vbn1", "vbn2", "vbp2", "vpf", "vnf")
HELD = LINES + ("rb", "pa", "nb", "st")


def line_margins(model, corner, figures):
    """the phase margin of the whole network with every line held, with one line at a time a node, and with all"""
    schematic, rb = schematic_passives(model, corner)
    terminals = WHOLE | {name: BYPASS[name] for name in bypassed(model)}

    def margin(free):
        grounds = WHOLE_GROUNDS + tuple(node for node in HELD if node not in free)
        network = charge_network(figures, terminals, grounds, schematic, rb, substrate=True)
        return network_margins(network, corner).phase_margin

    found = {"held": margin(())}
    for line in LINES:
        found[line] = margin((line,))
    found["free"] = margin(HELD)
    return found


CURRENT_STEPS = ("sized", "operating point", "same bias")
CURRENT_TEXT = {
    "sized": "the sizer's own operating point",
    "operating point": "the tables read at the device's simulated bias",
    "same bias": "the drain's terminal current at that bias, channel and isub, as the operating-point bench probes it",
}
OFFSET_STEPS = ("sized", "mismatch coefficient", "operating point")
OFFSET_TEXT = {
    "sized": "the sizer's relation, with each length's coefficient from the tables' 40 pairs",
    "mismatch coefficient": "one coefficient for each kind, pooled over every length and seed of the mismatch runs",
    "operating point": "the gm of the pair, the sinks and the mirror from the operating-point bench",
}
OFFSET_DEVICES = {"pair": "M2", "sink": "M4", "mirror": "M8"}

# the sized steps are recomputed from the tables, so they must give the sizing back to its rounding
REPRODUCED = {"dc_gain": 0.05, "unity_gain_frequency": 0.01, "phase_margin": 0.05, "gain_margin": 0.05}


def device_currents(model, corner, run, sized):
    """each device's current at the steps of CURRENT_STEPS, in A"""
    at_bias = model.at_nodes(corner, run.nodes)
    found = {}
    for name in circuit.DEVICES:
        if name in circuit.OFF:
            continue
        point, probe = at_bias.points[name], run.devices[name]
        # the bench's gds is the channel's, without the slope of isub that the tables' gds holds
        found[name] = {"sized": sized.points[name].id, "operating point": point.id, "same bias": run.current(name),
                       "tables gm": point.gm, "tables gds": point.gds - point.gsub, "gm": probe["gm"],
                       "gds": probe["gds"]}
    return found


def reproduced(sizing, corner, values):
    """the recomputed sized step against the committed sizing, so that other tables cannot pass unnoticed"""
    where = f"sizing corner {corner}"
    loop = check._section(where, check._section("sizing", sizing, "corners")[corner], "loop")
    for key, unit, _, recorded_key in LOOP:
        # a gain margin that the sizing predicts as none has no figure to give back
        if key == "gain_margin" and recorded_key in loop and loop[recorded_key] is None:
            continue
        recorded = _number(f"{where} loop", loop, recorded_key)
        value = values[key]["sized"]
        scale = abs(recorded) if key == "unity_gain_frequency" else 1.0
        if abs(value - recorded) > REPRODUCED[key] * scale:
            raise CauseError(f"{corner}: the tables give a sized {key} of {value:.4g} {unit}, the sizing "
                             f"{recorded:.4g}; the sizing was not made with these tables and this model")


# offset: the relation with one coefficient a kind, then with the simulated gm

MISMATCH_SEEDS = tuple(range(1, 11))


def pooled_mismatch(folder, jobs, seeds=MISMATCH_SEEDS):
    """the threshold mismatch coefficient of each kind, in V um, from runs of the characterisation's pairs at
    several seeds; each length's and the whole kind's figure pool the variances"""
    library = characterise.models()
    work = [(kind, seed) for kind in KINDS for seed in seeds]

    def one(job):
        kind, seed = job
        return job, characterise.mismatch(Path(folder) / f"{kind}_{seed}", kind, library, seed=seed)

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = dict(pool.map(one, work))
    except (CharacteriseError, RawError) as error:
        raise CauseError(f"mismatch runs: {error}") from None
    found = {}
    for kind in KINDS:
        mine = [runs[(kind, seed)] for seed in seeds]
        lengths = [float(value) for value in mine[0]["l"]]
        if any([float(value) for value in run["l"]] != lengths or len(run["avt"]) != len(lengths) for run in mine):
            raise CauseError(f"mismatch runs of {kind}: the seeds' runs cover other lengths")
        squares = [[float(run["avt"][index]) ** 2 for run in mine] for index in range(len(lengths))]
        if not all(math.isfinite(value) and value > 0 for row in squares for value in row):
            raise CauseError(f"mismatch runs of {kind}: a coefficient is not a positive number")
        found[kind] = {
            "avt": math.sqrt(sum(map(sum, squares)) / sum(map(len, squares))),
            "lengths": {length: math.sqrt(sum(row) / len(row)) for length, row in zip(lengths, squares)},
            "pairs": int(mine[0]["pairs"]) * len(seeds),
        }
    return found


def offset_steps(model, corner, run, pooled):
    entry = check._section("sizing", model.sizing, "corners")[corner]
    records = check._section(f"sizing corner {corner}", entry, "devices")

    def sigma(source, coefficient):
        devices = {}
        for role, name in OFFSET_DEVICES.items():
            size = model.sizes.devices[name]
            kind = circuit.DEVICES[name][0]
            devices[role] = hand.Device(gm=source(name), area=size.w * size.l, avt=coefficient(kind, size.l))
        try:
            return hand.offset_sigma(devices["pair"], devices["sink"], devices["mirror"])[0] * 1e3
        except (hand.HandError, TableError) as error:
            raise CauseError(f"{corner}, offset: {error}") from None

    def sized_gm(name):
        return _number(f"sizing corner {corner} device {name}", records.get(name), "gm")

    def simulated_gm(name):
        return run.devices[name]["gm"]

    def tables(kind, length):
        return model.tables.mismatch(kind, length)

    def kit(kind, length):
        return pooled[kind]["avt"]

    values = {"sized": sigma(sized_gm, tables), "mismatch coefficient": sigma(sized_gm, kit),
              "operating point": sigma(simulated_gm, kit)}
    recorded = _number(f"sizing corner {corner}", entry, "offset_mv")
    if recorded <= 0:
        raise CauseError(f"sizing corner {corner}: offset_mv {recorded:g} is not positive")
    if abs(values["sized"] / recorded - 1) > 0.001:
        raise CauseError(f"{corner}: the tables give a sized offset sigma of {values['sized']:.4g} mV, the sizing "
                         f"{recorded:.4g}; the tables are not those that the sizing was made with")
    return values


# the whole analysis at every corner

@dataclass
class Analysis:
    chains: list
    lines: dict
    devices: dict
    pooled: dict
    widths: dict


def _corner(model, corner, run_folder, isolated_folder):
    run = check.read_run(run_folder, check.sizing_corner(model.sizing, corner))
    try:
        figures = isolated.run(model.sizing, run_folder, corner, isolated_folder)
    except isolated.IsolatedError as error:
        raise CauseError(str(error)) from None
    return run, figures


# the figures that the chains take to a bench
CHAINED = tuple(key for key, _, _, _ in LOOP) + ("supply_current", "reference_current", "offset_sigma")


def bench_values(build, corners):
    """{figure: {corner: value}} of the chained figures, read from the runs of their benches alone"""
    chained = [figure for figure in handcheck.FIGURES if figure.name in CHAINED]
    values = {}
    for bench in dict.fromkeys(figure.bench for figure in chained):
        mine = {figure.name: figure.unit for figure in chained if figure.bench == bench}
        values.update(handcheck.read_values(handcheck.bench_folder(build, bench) / "values.csv", mine, corners))
    return values


def analyse(sizing, tables_folder, build, out_folder, jobs):
    model = Model(sizing, tables_folder)
    corners = list(check._section("sizing", sizing, "corners"))
    bench = bench_values(build, corners)
    run_folder = handcheck.bench_folder(build, "oppoint") / "oppoint"

    # tables that the model cannot read stop the analysis before the simulations
    sized = {corner: model.operating_point(corner) for corner in corners}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = dict(zip(corners, pool.map(lambda corner: _corner(model, corner, run_folder,
                                                                      Path(out_folder) / "isolated"), corners)))
    pooled = pooled_mismatch(Path(out_folder) / "mismatch", jobs)

    chains, lines, devices = [], {}, {}
    for corner in corners:
        run, figures = simulated[corner]
        loop = loop_steps(model, corner, run, figures, sized[corner])
        reproduced(sizing, corner, loop)
        lines[corner] = line_margins(model, corner, figures)
        for key, unit, _, _ in LOOP:
            chains.append(Chain(key, corner, unit, loop[key], bench[key][corner]))

        currents = device_currents(model, corner, run, sized[corner])
        devices[corner] = currents
        supply = {step: sum(currents[name][step] for name in circuit.SUPPLY if name not in circuit.OFF) * 1e6
                  for step in CURRENT_STEPS}
        chains.append(Chain("supply_current", corner, "uA", supply, bench["supply_current"][corner]))
        # MB1 carries the drain current of MB3, which sets it
        reference = {step: currents["MB3"][step] * 1e6 for step in CURRENT_STEPS}
        chains.append(Chain("reference_current", corner, "uA", reference, bench["reference_current"][corner]))

        chains.append(Chain("offset_sigma", corner, "mV", offset_steps(model, corner, run, pooled),
                            bench["offset_sigma"][corner]))
    widths = {name: size.w / size.nf for name, size in model.sizes.devices.items()}
    return Analysis(chains, lines, devices, pooled, widths)


# report

def _shown(value):
    return f"{value:.4g}"


SAME_BIAS = (("current", "operating point", "same bias"), ("gm", "tables gm", "gm"), ("gds", "tables gds", "gds"))


def same_bias(analysis, count=16):
    """devices by the largest difference of the tables' current from the model's at the same bias, with the
    largest differences of gm and gds; each is (corner, tables over the model less one)"""
    found = []
    for name in analysis.devices[next(iter(analysis.devices))]:
        entry = {}
        for figure, tables, model in SAME_BIAS:
            ratios = {corner: devices[name][tables] / devices[name][model] - 1
                      for corner, devices in analysis.devices.items()}
            corner = max(ratios, key=lambda key: abs(ratios[key]))
            entry[figure] = (corner, ratios[corner])
        found.append((name, entry))
    return sorted(found, key=lambda item: abs(item[1]["current"][1]), reverse=True)[:count]


def report_lines(analysis, sizing_path, build):
    bounds = {figure.name: figure for figure in handcheck.FIGURES}
    text = [f"<!-- generated by icepole check causes --sizing {sizing_path} --build {build} -->",
            "# Causes of the disagreements", "",
            "Each figure is taken from the sizer's prediction to the bench in steps, and each step changes one kind "
            "of input of the sizer's model. The cause named is the step that moves the figure furthest toward the "
            f"bench, or, where the last step still leaves most of the gap, {RESIDUAL}. A mark names a corner whose "
            "bench figure is beyond the hand check's bound from the prediction.", ""]
    for title, steps, notes in (("Loop", STEPS, STEP_TEXT), ("Currents", CURRENT_STEPS, CURRENT_TEXT),
                                ("Offset", OFFSET_STEPS, OFFSET_TEXT)):
        text += [f"## {title}", "", "Steps:", ""]
        text += [f"- {step}: {notes[step]}" for step in steps] + [""]
        for name in dict.fromkeys(chain.figure for chain in analysis.chains if list(chain.values) == list(steps)):
            mine = [chain for chain in analysis.chains if chain.figure == name]
            figure = bounds[name]
            rows = []
            for chain in mine:
                item = handcheck.compare(name, chain.corner, chain.values["sized"], chain.bench, chain.unit,
                                         figure.kind, figure.bound)
                rows.append((chain.corner, *(_shown(chain.values[step]) for step in steps), _shown(chain.bench),
                             chain.cause(), "beyond" if item.beyond else ""))
            text += [f"### {name} ({mine[0].unit})", ""]
            text += check._table(("corner", *steps, "bench", "cause", ""), rows) + [""]

    text += ["## Bias lines one at a time", "",
             "Phase margin in degrees of every device and bypass device simulated alone, start-up devices "
             "included, with ngspice's charge matrices stamped as printed and the loop opened at out as the loop "
             "bench opens it. Every bias line and inner node of the bias cell is held to ground, then one line at a "
             "time is a node, then all of them are, beside the bench.", ""]
    bench = {chain.corner: chain.bench for chain in analysis.chains if chain.figure == "phase_margin"}
    text += check._table(("corner", "held", *LINES, "free", "bench"),
                   [(corner, *(f"{values[key]:.2f}" for key in ("held",) + LINES + ("free",)), f"{bench[corner]:.2f}")
                    for corner, values in analysis.lines.items()]) + [""]
    text += ["## Devices at the same bias", "",
             "The tables' current, gm and gds at each device's simulated bias over the model's own there, as the "
             "operating-point bench probes them, each at the corner of its largest difference. The current is the "
             "drain's terminal current, and the gds is the channel's, without the slope of isub. The tables hold "
             f"fingers of {characterise.UNIT[circuit.NFET]:g} um (nfet) and {characterise.UNIT[circuit.PFET]:g} um (pfet).", ""]
    rows = []
    for name, entry in same_bias(analysis):
        rows.append((name, _shown(analysis.widths[name]),
                     *(f"{entry[figure][1] * 100:+.1f} % ({entry[figure][0]})" for figure, _, _ in SAME_BIAS)))
    text += check._table(("device", "finger um", "current", "gm", "gds"), rows) + [""]
    text += ["## Mismatch coefficient", "",
             "Threshold mismatch of a pair times the square root of W L, in mV um, from the characterisation's pair "
             "runs at each seed; the tables keep the first seed's.", ""]
    lengths = list(next(iter(analysis.pooled.values()))["lengths"])
    rows = [(kind, analysis.pooled[kind]["pairs"], *(f"{analysis.pooled[kind]['lengths'][length] * 1e3:.2f}"
                                                   for length in lengths),
             f"{analysis.pooled[kind]['avt'] * 1e3:.2f}") for kind in analysis.pooled]
    text += check._table(("kind", "pairs a length", *(f"L {length:g}" for length in lengths), "all"), rows) + [""]
    return text


def record(analysis, sizing_path, build):
    return {
        "generator": "icepole check causes",
        "sizing": str(sizing_path),
        "build": str(build),
        "chains": [{"figure": chain.figure, "corner": chain.corner, "unit": chain.unit, "values": chain.values,
                    "bench": chain.bench, "cause": chain.cause()} for chain in analysis.chains],
        "lines": analysis.lines,
        "devices": analysis.devices,
        "mismatch": {kind: {"avt": entry["avt"], "pairs": entry["pairs"],
                            "lengths": {f"{length:g}": value for length, value in entry["lengths"].items()}}
                     for kind, entry in analysis.pooled.items()},
    }


def main(args):
    out = Path(args.out)
    try:
        sizing = check.read_sizing(args.sizing)
        analysis = analyse(sizing, args.tables, args.build, out.parent / "causes", args.jobs or os.cpu_count() or 1)
        text = report_lines(analysis, args.sizing, args.build)
    except (CauseError, ModelError, check.CheckError) as error:
        print(f"check causes: {error}", file=sys.stderr)
        return 1
    files.write_whole(out, "\n".join(text) + "\n")
    files.write_whole(out.with_suffix(".json"), json.dumps(record(analysis, args.sizing, args.build), indent=1) + "\n")
    print(f"written {out} and {out.with_suffix('.json')}")
    return 0
