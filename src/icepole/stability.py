import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from icepole import circuit

GROUNDS = ("0", "gnd", "vdd", "vss", "inp")
# each device's charge block of gate, drain and source, its diagonal dQ/dV and the rest couplings, -dQ/dV,
# and the drain's and source's junctions to the body
TERMINALS = ("g", "d", "s")
CHARGES = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
JUNCTIONS = ("cdb", "csb")
PARAMETERS = ("gm", "gds", "gsub", "gmb") + CHARGES + JUNCTIONS
# a coupling may take either sign, since in saturation the drain's charge rises with the source and cds is negative
SIGNED = tuple(key for key in CHARGES if key[1] != key[2])
PASSIVES = ("cc1", "cc2", "cload", "cc1_bottom", "cc2_bottom", "cc1_coupling", "cc2_coupling", "rb")
OPTIONAL_PASSIVES = ("out_extra",)

# drain, gate, source, body of the model's devices, and of the bypass devices that a sizing may add
FOLLOWER = {name: circuit.DEVICES[name][1:] for name in circuit.DEVICES if name not in circuit.STARTUP}
BYPASS = {name: terminals[1:] for name, terminals in circuit.BYPASS.items()}
DRIVE = "inn"
OUTPUT = "out"
RESISTOR = ("rb", "vss")

START = 1.0
STOP = 1e11
PER_DECADE = 200

# eigenvalues of the scaled pencil beyond this are the infinite ones of a singular C
FINITE = 1e9


class StabilityError(Exception):
    pass


def _value(where, value, signed=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StabilityError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise StabilityError(f"{where}: {value} is not finite")
    if value < 0 and not signed:
        raise StabilityError(f"{where}: {value:g} is negative")
    return value


class Network:
    def __init__(self, grounds=GROUNDS):
        self.grounds = frozenset(grounds)
        self.nodes = {}
        self._conductances = []
        self._capacitances = []

    def node(self, name):
        if not isinstance(name, str) or not name:
            raise StabilityError(f"node name {name!r} is not a name")
        if name in self.grounds:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def index(self, name):
        if name not in self.nodes:
            raise StabilityError(f"no node {name} in the network")
        return self.nodes[name]

    # current gm (v(plus) - v(minus)) leaves node a and enters node b
    def vccs(self, a, b, plus, minus, gm, where="vccs"):
        gm = _value(where, gm, signed=True)
        for row, sign in ((self.node(a), 1.0), (self.node(b), -1.0)):
            for column, polarity in ((self.node(plus), 1.0), (self.node(minus), -1.0)):
                if row is not None and column is not None:
                    self._conductances.append((row, column, sign * polarity * gm))

    def conductance(self, a, b, g, where="conductance"):
        g = _value(where, g)
        self.vccs(a, b, a, b, g, where)

    def capacitance(self, a, b, c, where="capacitance"):
        c = _value(where, c)
        for row, sign in ((self.node(a), 1.0), (self.node(b), -1.0)):
            for column, polarity in ((self.node(a), 1.0), (self.node(b), -1.0)):
                if row is not None and column is not None:
                    self._capacitances.append((row, column, sign * polarity * c))

    # a charge derivative dQ(a)/dV(b) of a device, which need not equal dQ(b)/dV(a)
    def transcapacitance(self, a, b, c, where="transcapacitance"):
        c = _value(where, c, signed=True)
        row, column = self.node(a), self.node(b)
        if row is not None and column is not None:
            self._capacitances.append((row, column, c))

    # the substrate current's slope in vds leaves the drain for the body, the rest of gds for the source
    def mos(self, name, d, g, s, b, gm, gds, gmb=0.0, gsub=0.0):
        gds, gsub = _value(f"{name} gds", gds), _value(f"{name} gsub", gsub)
        if gsub > gds:
            raise StabilityError(f"{name} gsub: {gsub:g} is more than gds, {gds:g}")
        self.vccs(d, s, g, s, _value(f"{name} gm", gm), f"{name} gm")
        self.vccs(d, s, b, s, _value(f"{name} gmb", gmb), f"{name} gmb")
        self.conductance(d, s, gds - gsub, f"{name} gds")
        self.vccs(d, b, d, s, gsub, f"{name} gsub")

    def charges(self, name, d, g, s, b, values):
        """a device's whole charge matrix as transcapacitances, and its junctions"""
        nets = {"g": g, "d": d, "s": s, "b": b}
        for (row, column), value in charge_matrix(values, name).items():
            self.transcapacitance(nets[row], nets[column], value, f"{name} dQ{row}/dV{column}")
        self.capacitance(d, b, values["cdb"], f"{name} cdb")
        self.capacitance(s, b, values["csb"], f"{name} csb")

    # the unit source's current is the last unknown, its row and column scaled to the largest conductance
    # so that the pencil stays balanced for the eigenvalue solver
    def matrices(self, extra=0):
        """nodal conductance and capacitance matrices, with room for extra unknowns after the nodes"""
        size = len(self.nodes) + extra
        G = np.zeros((size, size))
        C = np.zeros((size, size))
        for row, column, value in self._conductances:
            G[row, column] += value
        for row, column, value in self._capacitances:
            C[row, column] += value
        return G, C

    def system(self, driven):
        index = self.index(driven)
        size = len(self.nodes) + 1
        G, C = self.matrices(1)

        scale = np.max(np.abs(G)) if np.any(G) else 1.0
        G[index, -1] = scale
        G[-1, index] = scale
        b = np.zeros(size)
        b[-1] = scale
        return G, C, b

    # the series source's current is the last unknown, scaled as in system
    def injections(self, drive, output):
        """the network broken between output, the amplifier's side, and drive, the side that it feeds, by a series
        voltage source from drive to output; the right sides of a unit voltage in that source and of a unit current
        into drive, and the scale of the source's current"""
        load, pin = self.index(drive), self.index(output)
        size = len(self.nodes) + 1
        G, C = self.matrices(1)

        scale = np.max(np.abs(G)) if np.any(G) else 1.0
        G[load, -1] += scale
        G[pin, -1] -= scale
        G[-1, load] += scale
        G[-1, pin] -= scale
        voltage = np.zeros(size)
        voltage[-1] = scale
        current = np.zeros(size)
        current[load] = 1.0
        return G, C, voltage, current, scale


def charge_matrix(values, name="device"):
    """dQx/dVy of gate, drain, source and body, keyed xy, from the gate, drain and source block; the body's row and
    column follow from charge conservation and from the charges' indifference to a common shift of every terminal,
    so that every row and every column sums to zero"""
    matrix = {}
    for row in TERMINALS:
        for column in TERMINALS:
            key = f"c{row}{column}"
            value = _value(f"{name} {key}", values[key], signed=key in SIGNED)
            matrix[row + column] = value if row == column else -value
    for terminal in TERMINALS:
        matrix[terminal + "b"] = -sum(matrix[terminal + column] for column in TERMINALS)
        matrix["b" + terminal] = -sum(matrix[row + terminal] for row in TERMINALS)
    matrix["bb"] = -sum(matrix["b" + column] for column in TERMINALS)
    return matrix


# inn sits on the mirror leg, because the output stage inverts the fold node x2 once more
def follower(devices, passives, held=()):
    """the whole block in the unity-gain follower, broken between out and the gate of M1, inn; held names nodes kept
    at AC ground"""
    unknown = sorted(set(devices) - set(FOLLOWER) - set(BYPASS))
    if unknown:
        raise StabilityError(f"no device {', '.join(unknown)} in the follower")
    nets = {net for terminals in FOLLOWER.values() for net in terminals} | set(RESISTOR)
    unknown = sorted(set(held) - nets)
    if unknown:
        raise StabilityError(f"no node {', '.join(unknown)} to hold in the follower")
    network = Network(GROUNDS + tuple(held))
    bypassed = {name: terminals for name, terminals in BYPASS.items() if name in devices}
    for name, (d, g, s, b) in (FOLLOWER | bypassed).items():
        values = _parameters(name, devices)
        network.mos(name, d, g, s, b, values["gm"], values["gds"], values["gmb"], values["gsub"])
        network.charges(name, d, g, s, b, values)

    unknown = sorted(set(passives) - set(PASSIVES) - set(OPTIONAL_PASSIVES))
    if unknown:
        raise StabilityError(f"no passive {', '.join(unknown)} in the follower")
    missing = [name for name in PASSIVES if name not in passives]
    if missing:
        raise StabilityError(f"passive {', '.join(missing)} missing")
    network.capacitance(OUTPUT, "x2", passives["cc1"], "cc1")
    network.capacitance(OUTPUT, "y2", passives["cc2"], "cc2")
    network.capacitance(OUTPUT, "x2", passives["cc1_coupling"], "cc1_coupling")
    network.capacitance(OUTPUT, "y2", passives["cc2_coupling"], "cc2_coupling")
    network.capacitance("x2", "0", passives["cc1_bottom"], "cc1_bottom")
    network.capacitance("y2", "0", passives["cc2_bottom"], "cc2_bottom")
    network.capacitance(OUTPUT, "0", passives["cload"], "cload")
    network.capacitance(OUTPUT, "0", passives.get("out_extra", 0.0), "out_extra")
    resistance = _value("rb", passives["rb"])
    if resistance <= 0:
        raise StabilityError(f"rb: {resistance:g} ohm is not positive")
    network.conductance(*RESISTOR, 1 / resistance, "rb")
    return network


def _parameters(name, devices):
    if name not in devices:
        raise StabilityError(f"device {name} missing")
    values = devices[name]
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise StabilityError(f"device {name}: no parameter {', '.join(unknown)}")
    missing = [parameter for parameter in PARAMETERS if parameter not in values]
    if missing:
        raise StabilityError(f"device {name}: {', '.join(missing)} missing")
    return {parameter: _value(f"{name} {parameter}", values[parameter], signed=parameter in SIGNED)
            for parameter in PARAMETERS}


def grid(start=START, stop=STOP, per_decade=PER_DECADE):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def loop_gain(network, frequency, drive=DRIVE, output=OUTPUT):
    return held_loop_gains(network, frequency, (), drive, output)[None]


# Middlebrook's double injection as the loop bench takes it, with tv the voltage ratio across the series source and
# iy the source's share of a unit current injected at drive
def held_loop_gains(network, frequency, held, drive=DRIVE, output=OUTPUT):
    """loop gain at the break from output to drive with every node free (key None) and with each held node at AC
    ground; holding a node is a current into it that brings it to zero, so one solve with a unit current at each
    held node beside the two injections gives every case"""
    G, C, voltage, current, scale = network.injections(drive, output)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    rows = [network.index(node) for node in held]
    sources = np.zeros((len(voltage), 2 + len(rows)))
    sources[:, 0] = voltage
    sources[:, 1] = current
    for column, row in enumerate(rows, 2):
        sources[row, column] = 1.0
    matrices = G[None, :, :] + s[:, None, None] * C[None, :, :]
    try:
        solution = np.linalg.solve(matrices, np.broadcast_to(sources, (len(s),) + sources.shape))
    except np.linalg.LinAlgError:
        raise StabilityError("the network is singular, so some node has no path to ground") from None

    free = solution[:, :, :2]
    cases = {None: free}
    for column, (node, row) in enumerate(zip(held, rows), 2):
        response = solution[:, :, column:column + 1]
        cases[node] = free - response * (free[:, row:row + 1, :] / response[:, row:row + 1, :])
    pin, load = network.index(output), network.index(drive)
    found = {}
    for node, values in cases.items():
        tv = -values[:, pin, 0] / values[:, load, 0]
        iy = values[:, -1, 1] * scale
        found[node] = (tv * iy + iy - 1) / (tv + 2 - tv * iy - iy)
    return found


def _finite(alpha, beta, scale):
    keep = np.abs(beta) > np.abs(alpha) / FINITE
    return np.sort_complex(alpha[keep] / beta[keep] * scale)


def _scale(G, C):
    norm = np.max(np.abs(C))
    return np.max(np.abs(G)) / norm if norm > 0 else 1.0


# the open loop, its drive held by an ideal source that carries the gate charge of M1 in place of out
def poles(network, drive=DRIVE):
    G, C, _ = network.system(drive)
    scale = _scale(G, C)
    alpha, beta = scipy.linalg.eig(G, -C * scale, right=False, homogeneous_eigvals=True)
    return _finite(alpha, beta, scale)


def zeros(network, drive=DRIVE, output=OUTPUT):
    G, C, b = network.system(drive)
    scale = _scale(G, C)
    size = len(b)
    pencil = np.zeros((size + 1, size + 1))
    pencil[:size, :size] = G
    pencil[:size, size] = -b
    pencil[size, network.index(output)] = np.max(np.abs(G))
    weight = np.zeros_like(pencil)
    weight[:size, :size] = -C * scale
    alpha, beta = scipy.linalg.eig(pencil, weight, right=False, homogeneous_eigvals=True)
    return _finite(alpha, beta, scale)


@dataclass(frozen=True)
class Margins:
    case: str
    dc_gain_db: float
    crossings: tuple
    phase_margins: tuple
    unity_gain_frequency: float
    phase_margin: float
    phase_margin_frequency: float
    phase_crossings: tuple
    gain_margins: tuple
    gain_margin: float
    gain_margin_frequency: float | None
    note: str


def _checked(frequency, loop, case):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != loop.shape:
        raise StabilityError(f"{case}: frequency and loop gain are not two lists of the same length")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise StabilityError(f"{case}: frequency is not a rising list of positive values")
    if not np.all(np.isfinite(loop)) or not np.all(loop != 0):
        raise StabilityError(f"{case}: loop gain holds {np.count_nonzero(~np.isfinite(loop) | (loop == 0))} "
                             "values that are zero or not finite")
    return frequency, loop


# points where values passes level between two grid points, with the fraction of the step in log f
def _passes(values, level):
    above = values > level
    steps = np.flatnonzero(above[:-1] != above[1:])
    return steps, (level - values[steps]) / (values[steps + 1] - values[steps])


def _at(values, steps, fraction):
    return values[steps] + fraction * (values[steps + 1] - values[steps])


def margins(frequency, loop, case):
    frequency, loop = _checked(frequency, loop, case)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise StabilityError(f"{case}: loop gain at {frequency[0]:g} Hz is negative (phase {phase[0]:.1f} degrees), "
                             "so the loop is positive feedback")
    log_frequency = np.log10(frequency)

    steps, fraction = _passes(magnitude, 0.0)
    if not len(steps):
        raise StabilityError(f"{case}: loop gain never crosses 0 dB between {frequency[0]:g} and {frequency[-1]:g} Hz "
                             f"({magnitude[0]:.1f} to {magnitude[-1]:.1f} dB)")
    crossings = 10 ** _at(log_frequency, steps, fraction)

    # a loop whose phase has risen past 0 sits as near -180 degrees as its phase less 360, so each margin is
    # taken within one turn, from -180 to 180 degrees
    phase_margins = np.mod(180 + _at(phase, steps, fraction) + 180, 360) - 180
    worst = int(np.argmin(phase_margins))

    phase_crossings, gain_margins = [], []
    levels = list(np.arange(-180.0, phase.min() - 360.0, -360.0)) + list(np.arange(180.0, phase.max() + 360.0, 360.0))
    for level in levels:
        steps, fraction = _passes(phase, level)
        phase_crossings += list(10 ** _at(log_frequency, steps, fraction))
        gain_margins += list(-_at(magnitude, steps, fraction))
    order = np.argsort(phase_crossings)
    phase_crossings = tuple(float(phase_crossings[index]) for index in order)
    gain_margins = tuple(float(gain_margins[index]) for index in order)
    if gain_margins:
        least = int(np.argmin(gain_margins))
        gain_margin, gain_margin_frequency, note = gain_margins[least], phase_crossings[least], ""
    else:
        gain_margin, gain_margin_frequency = math.inf, None
        note = f"phase never reaches -180 degrees up to {frequency[-1]:g} Hz"

    return Margins(case=case, dc_gain_db=float(magnitude[0]), crossings=tuple(float(value) for value in crossings),
                   phase_margins=tuple(float(value) for value in phase_margins),
                   unity_gain_frequency=float(crossings[0]), phase_margin=float(phase_margins[worst]),
                   phase_margin_frequency=float(crossings[worst]), phase_crossings=phase_crossings,
                   gain_margins=gain_margins, gain_margin=float(gain_margin),
                   gain_margin_frequency=gain_margin_frequency, note=note)


@dataclass(frozen=True)
class Analysis:
    margins: Margins
    poles: np.ndarray
    zeros: np.ndarray
    summary: str
    line_costs: dict


def _hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def _root(value):
    value = value / (2 * np.pi)
    if abs(value.imag) <= 1e-9 * abs(value):
        return _hertz(value.real)
    return f"{_hertz(value.real)} ± j{_hertz(abs(value.imag))}"


def _roots(values, limit):
    # one of each conjugate pair
    shown = [value for value in values if abs(value) / (2 * np.pi) < limit and value.imag >= 0]
    return ", ".join(_root(value) for value in shown) or "none"


def summary(result, poles, zeros):
    limit = 10 * result.crossings[-1]
    if result.gain_margin_frequency is None:
        gain = f"gm infinite ({result.note})"
    else:
        gain = f"gm {result.gain_margin:.1f} dB at {_hertz(result.gain_margin_frequency)}"
    lines = [
        f"{result.case}: dc gain {result.dc_gain_db:.2f} dB, ugf {_hertz(result.unity_gain_frequency)}, "
        f"pm {result.phase_margin:.1f} degrees at {_hertz(result.phase_margin_frequency)}, {gain}",
        "  0 dB crossings: " + ", ".join(f"{_hertz(frequency)} (pm {margin:.1f})"
                                          for frequency, margin in zip(result.crossings, result.phase_margins)),
        f"  poles below {_hertz(limit)}: {_roots(poles, limit)}",
        f"  zeros below {_hertz(limit)}: {_roots(zeros, limit)}",
    ]
    return "\n".join(lines)


def _held_margins(network, frequency, case, lines):
    """the margins with every node free, and the phase margin that each line's impedance costs, the margin with the
    line held at AC ground less that with it free, from one solve"""
    try:
        loops = held_loop_gains(network, frequency, lines)
    except StabilityError as error:
        raise StabilityError(f"{case}: {error}") from None
    free = margins(frequency, loops[None], case)
    costs = {line: margins(frequency, loops[line], f"{case}, {line} held").phase_margin - free.phase_margin
             for line in lines}
    return free, costs


def analyse(devices, passives, case, frequency=None, lines=()):
    network = follower(devices, passives)
    frequency = grid() if frequency is None else frequency
    result, costs = _held_margins(network, frequency, case, lines)
    found_poles, found_zeros = poles(network), zeros(network)
    return Analysis(result, found_poles, found_zeros, summary(result, found_poles, found_zeros), costs)


def line_costs(devices, passives, case, lines=circuit.LINES, frequency=None):
    """phase margin in degrees with each line held at AC ground less that with every line free, so a line whose
    impedance costs margin has a positive cost"""
    frequency = grid() if frequency is None else frequency
    return _held_margins(follower(devices, passives), frequency, case, lines)[1]
