import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from icepole import circuit
from icepole.circuit import NFET, PFET, Capacitor, Resistor, Size, Sizes
from icepole.tables import TableError
from icepole.targets import STARTUP, SizeError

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

LENGTH_STEPS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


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
