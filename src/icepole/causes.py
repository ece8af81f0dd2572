import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icepole import characterise, check, circuit, files, hand, handcheck, isolated, stability
from icepole.characterise import CharacteriseError
from icepole.model import Model, ModelError
from icepole.passives import PassiveError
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

STEPS = ("sized", "passives", "operating point", "conductances", "capacitances", "charges", "impact ionization",
         "bias lines")
STEP_TEXT = {
    "sized": "the sizer's own operating point, tables and passives",
    "passives": "without the MIM bottom plate and the wiring between the plates, which the schematic lacks",
    "operating point": "the tables read at the node voltages of the operating-point bench",
    "conductances": "gm, gds and gmb of each device simulated alone at that bias, the tables' capacitances",
    "capacitances": "every small-signal figure of each device simulated alone at that bias, in the model's "
                    "convention of capacitances between terminal pairs",
    "charges": "the same devices with ngspice's whole charge matrix, dQ/dV of each terminal to each, and the loop "
               "opened at out by a voltage and a current injection as the loop bench opens it, where the model opens "
               "it at the gate of M1; the two are taken together, because the pair's gate charge couples out to t and "
               "x1 across either break, and either change alone moves the loop further than both",
    "impact ionization": "the same, with the slope of isub in vds flowing from drain to body",
    "bias lines": "the same figures, with every node of the block a node of the model, bias lines included",
}
SCHEMATIC_LACKS = ("cc1_bottom", "cc2_bottom", "cc1_coupling", "cc2_coupling")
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


def _figure(margins, key):
    value = getattr(margins, key)
    return value / 1e6 if key == "unity_gain_frequency" else value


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
            network.vccs(d, b, d, s, max(values["gds_terminal"] - values["gds_channel"], 0.0), f"{name} isub")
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


def middlebrook(network, frequency):
    """loop gain at the break between PIN and LOAD by a voltage and a current injection, as the loop bench takes
    it; the last unknown is the current of the series source from LOAD to PIN"""
    G, C = network.matrices(1)
    pin, load = network.index(PIN), network.index(LOAD)
    G[load, -1] += 1.0
    G[pin, -1] -= 1.0
    G[-1, load] += 1.0
    G[-1, pin] -= 1.0
    voltage = np.zeros(len(G))
    voltage[-1] = 1.0
    current = np.zeros(len(G))
    current[load] = 1.0
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrices = G[None, :, :] + s[:, None, None] * C[None, :, :]
    try:
        first = np.linalg.solve(matrices, np.broadcast_to(voltage, (len(s), len(G)))[:, :, None])[:, :, 0]
        second = np.linalg.solve(matrices, np.broadcast_to(current, (len(s), len(G)))[:, :, None])[:, :, 0]
    except np.linalg.LinAlgError:
        raise StabilityError("the network is singular, so some node has no path to ground") from None
    tv = -first[:, pin] / first[:, load]
    iy = second[:, -1]
    return (tv * iy + iy - 1) / (tv + 2 - tv * iy - iy)


def network_margins(network, corner):
    try:
        frequency = stability.grid()
        return stability.margins(frequency, middlebrook(network, frequency), corner)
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
    """the loop's passives without what the schematic lacks, and the beta multiplier's resistance"""
    env = model.environment(corner)
    schematic = dict(model.passives_of(corner), **{key: 0.0 for key in SCHEMATIC_LACKS})
    try:
        return schematic, model.passives.resistance(env.res, env.temp, model.sizes.rb.width, model.sizes.rb.length)
    except PassiveError as error:
        raise CauseError(f"{corner}: {error}") from None


def loop_steps(model, corner, run, figures):
    """the loop's figures at each step from the sizer's model to the whole network of simulated devices"""
    schematic, rb = schematic_passives(model, corner)

    sized = model.small_signal(model.operating_point(corner))
    at_bias = model.small_signal(model.at_nodes(corner, run.nodes))
    alone = isolated.small_signal(figures)
    conductances = {name: dict(values, gm=alone[name]["gm"], gds=alone[name]["gds"], gmb=alone[name]["gmb"])
                    for name, values in at_bias.items()}
    follower = dict(stability.FOLLOWER)

    margins = {
        "sized": model.margins(corner, sized),
        "passives": model.margins(corner, sized, schematic),
        "operating point": model.margins(corner, at_bias, schematic),
        "conductances": model.margins(corner, conductances, schematic),
        "capacitances": model.margins(corner, alone, schematic),
        "charges": network_margins(charge_network(figures, follower, stability.GROUNDS, schematic), corner),
        "impact ionization": network_margins(charge_network(figures, follower, stability.GROUNDS, schematic,
                                                            substrate=True), corner),
        "bias lines": network_margins(charge_network(figures, WHOLE, WHOLE_GROUNDS, schematic, rb, substrate=True),
                                      corner),
    }
    return {key: {step: _figure(value, attribute) for step, value in margins.items()}
            for key, _, attribute, _ in LOOP}


# the bias lines and the inner nodes of the bias cell, which a line held by a large capacitor holds too
LINES = ("vbp", "vbn", "vbn1", "vbn2", "vbp2", "vpf", "vnf")
HELD = LINES + ("rb", "pa", "nb", "st")


def line_margins(model, corner, figures):
    """the phase margin of the whole network with every line held, with one line at a time a node, and with all"""
    schematic, rb = schematic_passives(model, corner)

    def margin(free):
        grounds = WHOLE_GROUNDS + tuple(node for node in HELD if node not in free)
        network = charge_network(figures, WHOLE, grounds, schematic, rb, substrate=True)
        return network_margins(network, corner).phase_margin

    found = {"held": margin(())}
    for line in LINES:
        found[line] = margin((line,))
    found["free"] = margin(HELD)
    return found


CURRENT_STEPS = ("sized", "operating point", "same bias", "impact ionization")
CURRENT_TEXT = {
    "sized": "the sizer's own operating point",
    "operating point": "the tables read at the device's simulated bias",
    "same bias": "the model's channel current at that bias, as the operating-point bench probes it",
    "impact ionization": "the drain's terminal current, channel and isub",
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
        found[name] = {"sized": sized.points[name].id, "operating point": point.id,
                       "same bias": probe["id"], "impact ionization": run.current(name),
                       "tables gm": point.gm, "tables gds": point.gds, "gm": probe["gm"], "gds": probe["gds"]}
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
                             f"{recorded:.4g}; the tables are not those that the sizing was made with")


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


def analyse(sizing, tables_folder, build, out_folder, jobs):
    model = Model(sizing, tables_folder)
    corners = list(check._section("sizing", sizing, "corners"))
    bench = handcheck.simulated(build, corners)
    run_folder = handcheck.bench_folder(build, "oppoint") / "oppoint"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = dict(zip(corners, pool.map(lambda corner: _corner(model, corner, run_folder,
                                                                      Path(out_folder) / "isolated"), corners)))
    pooled = pooled_mismatch(Path(out_folder) / "mismatch", jobs)

    chains, lines, devices = [], {}, {}
    for corner in corners:
        run, figures = simulated[corner]
        loop = loop_steps(model, corner, run, figures)
        reproduced(sizing, corner, loop)
        lines[corner] = line_margins(model, corner, figures)
        for key, unit, _, _ in LOOP:
            chains.append(Chain(key, corner, unit, loop[key], bench[key][corner]))

        currents = device_currents(model, corner, run, model.operating_point(corner))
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
             "Phase margin in degrees of the last loop step's network with every bias line and inner node of the "
             "bias cell held to ground, with one line at a time a node, and with all of them nodes, beside the "
             "bench.", ""]
    bench = {chain.corner: chain.bench for chain in analysis.chains if chain.figure == "phase_margin"}
    text += check._table(("corner", "held", *LINES, "free", "bench"),
                   [(corner, *(f"{values[key]:.2f}" for key in ("held",) + LINES + ("free",)), f"{bench[corner]:.2f}")
                    for corner, values in analysis.lines.items()]) + [""]
    text += ["## Devices at the same bias", "",
             "The tables' current, gm and gds at each device's simulated bias over the model's own there, as the "
             "operating-point bench probes them, each at the corner of its largest difference. The tables hold "
             f"fingers of {characterise.WIDTH / characterise.FINGERS:g} um.", ""]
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
