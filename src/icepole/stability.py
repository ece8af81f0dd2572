import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

GROUNDS = ("0", "gnd", "vdd", "vss", "inp", "vbp1", "vbn1", "vbp2", "vbn2", "vpf", "vnf")
PARAMETERS = ("gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb", "csb")
PASSIVES = ("cc1", "cc2", "cload", "cc1_bottom", "cc2_bottom", "cc1_coupling", "cc2_coupling")
OPTIONAL_PASSIVES = ("out_extra",)

# drain, gate, source, body of the follower's devices
FOLLOWER = {
    "MT": ("t", "vbp1", "vdd", "vdd"),
    "M1": ("x1", "inn", "t", "t"),
    "M2": ("x2", "inp", "t", "t"),
    "M3": ("x1", "vbn1", "vss", "vss"),
    "M4": ("x2", "vbn1", "vss", "vss"),
    "M5": ("gn1", "vbn2", "x1", "vss"),
    "M6": ("gn", "vbn2", "x2", "vss"),
    "M7": ("y1", "gp1", "vdd", "vdd"),
    "M8": ("y2", "gp1", "vdd", "vdd"),
    "M9": ("gp1", "vbp2", "y1", "vdd"),
    "M10": ("gp", "vbp2", "y2", "vdd"),
    "MFP1": ("gn1", "vpf", "gp1", "vdd"),
    "MFN1": ("gp1", "vnf", "gn1", "vss"),
    "MFP": ("gn", "vpf", "gp", "vdd"),
    "MFN": ("gp", "vnf", "gn", "vss"),
    "MOP": ("out", "gp", "vdd", "vdd"),
    "MON": ("out", "gn", "vss", "vss"),
}
DRIVE = "inn"
OUTPUT = "out"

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

    def mos(self, name, d, g, s, b, gm, gds, gmb=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0):
        self.vccs(d, s, g, s, _value(f"{name} gm", gm), f"{name} gm")
        self.vccs(d, s, b, s, _value(f"{name} gmb", gmb), f"{name} gmb")
        self.conductance(d, s, gds, f"{name} gds")
        for (a, other), c, label in (((g, s), cgs, "cgs"), ((g, d), cgd, "cgd"), ((g, b), cgb, "cgb"),
                                     ((d, b), cdb, "cdb"), ((s, b), csb, "csb")):
            self.capacitance(a, other, c, f"{name} {label}")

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


# inn sits on the mirror leg, because the output stage inverts the fold node x2 once more
def follower(devices, passives):
    unknown = sorted(set(devices) - set(FOLLOWER))
    if unknown:
        raise StabilityError(f"no device {', '.join(unknown)} in the follower")
    network = Network()
    for name, (d, g, s, b) in FOLLOWER.items():
        values = _parameters(name, devices)
        if g == DRIVE:
            # the loop is broken at this gate, so its capacitance loads out instead of the test source
            network.mos(name, d, g, s, b, values["gm"], values["gds"], values["gmb"], cdb=values["cdb"],
                        csb=values["csb"])
            network.capacitance(OUTPUT, s, values["cgs"], f"{name} cgs")
            network.capacitance(OUTPUT, d, values["cgd"], f"{name} cgd")
            network.capacitance(OUTPUT, b, values["cgb"], f"{name} cgb")
        else:
            network.mos(name, d, g, s, b, **values)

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
    return {parameter: _value(f"{name} {parameter}", values[parameter]) for parameter in PARAMETERS}


def grid(start=START, stop=STOP, per_decade=PER_DECADE):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def loop_gain(network, frequency, drive=DRIVE, output=OUTPUT):
    G, C, b = network.system(drive)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrices = G[None, :, :] + s[:, None, None] * C[None, :, :]
    try:
        solution = np.linalg.solve(matrices, np.broadcast_to(b, (len(s), len(b)))[:, :, None])[:, :, 0]
    except np.linalg.LinAlgError:
        raise StabilityError("the network is singular, so some node has no path to ground") from None
    return -solution[:, network.index(output)] / solution[:, network.index(drive)]


def _finite(alpha, beta, scale):
    keep = np.abs(beta) > np.abs(alpha) / FINITE
    return np.sort_complex(alpha[keep] / beta[keep] * scale)


def _scale(G, C):
    norm = np.max(np.abs(C))
    return np.max(np.abs(G)) / norm if norm > 0 else 1.0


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


def analyse(devices, passives, case, frequency=None):
    network = follower(devices, passives)
    frequency = grid() if frequency is None else frequency
    try:
        loop = loop_gain(network, frequency)
    except StabilityError as error:
        raise StabilityError(f"{case}: {error}") from None
    result = margins(frequency, loop, case)
    found_poles, found_zeros = poles(network), zeros(network)
    return Analysis(result, found_poles, found_zeros, summary(result, found_poles, found_zeros))
