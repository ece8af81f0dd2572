import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from icepole import circuit
from icepole.circuit import NFET, PFET, Capacitor, Resistor, Size, Sizes
from icepole.tables import TableError
from icepole.targets import STARTUP, SizeError

RB_WIDTH = 1.41
GRID = 0.01
MIM_SIDE = (2.0, 30.0)

# the pair's cell: each row is ABBA or BAAB, one dummy finger at each row end and a dummy row above and
# below; a finger is l + 0.29 um wide and a row is the finger plus 2.705 um of gate contacts and tap bar
PAIR_DUMMY_FINGERS = 1
PAIR_DUMMY_ROWS = 1
PAIR_ROW_GAP = 2.705
PAIR_ROWS = range(2, 33, 2)
DESIGN_VDS = 1.0

LENGTH_STEPS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)

# bypass capacitors are drawn at one length, short enough that the corner of the channel's resistance with
# the gate capacitance lies far above the loop's frequencies
BYPASS_L = 4.0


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
    bypass: tuple = ()


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def whole(w, finger):
    """unit fingers nearest to a width, at least one"""
    return max(1, int(math.floor(w / finger + 0.5)))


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
        self.lengths = (float(min(tables.lengths)), float(max(tables.lengths)))

    def _table(self, kind, l, gm_id, vds, vsb=0.0):
        try:
            return self.tables.at_gm_id(kind, self.corner.process, self.corner.temp, l, gm_id, vds, vsb)
        except TableError as error:
            raise SizeError(f"{self.where}: {error}") from None

    def finger(self, kind):
        try:
            return self.tables.finger(kind)
        except TableError as error:
            raise SizeError(f"{self.where}: {error}") from None

    def made(self, kind, count, l):
        """count unit fingers of the kind at length l"""
        return Size(w=round(count * self.finger(kind), 6), l=snap(l), nf=int(count))

    def longest(self, group):
        return min(self.targets.groups[group].get("l_max", self.lengths[1]), self.lengths[1])

    def fingered(self, kind, width, l, longest):
        """whole fingers of width(l) at length l, or, for a device narrower than one finger, one finger at the
        length up to longest where width reaches it"""
        finger = self.finger(kind)
        if width(l) >= finger:
            return self.made(kind, whole(width(l), finger), l)
        if width(longest) <= finger:
            return self.made(kind, 1, longest)
        return self.made(kind, 1, brentq(lambda length: width(length) - finger, l, longest, xtol=1e-4))

    def at_density(self, kind, group, current, vds, vsb=0.0, gm_id=None):
        """whole fingers at the group's gm/id and length; below one finger the length grows instead"""
        choice = self.targets.groups[group]
        gm_id = gm_id or choice["gm_id"]

        def width(l):
            return current / self._table(kind, l, gm_id, vds, vsb)["id_w"]

        return self.fingered(kind, width, choice["l"], self.longest(group))

    def from_area(self, kind, group, current, area, vds):
        """whole fingers and a length that give the group's gm/id at this current within this gate area"""
        choice = self.targets.groups[group]
        shortest, longest = self.lengths[0], self.longest(group)

        def excess(l):
            return current / self._table(kind, l, choice["gm_id"], vds)["id_w"] * l - area

        if excess(longest) < 0:
            l = longest
        elif excess(shortest) > 0:
            l = shortest
        else:
            l = brentq(excess, shortest, longest, xtol=1e-4)
        count = whole(area / l, self.finger(kind))
        return self.made(kind, count, min(max(area / (count * self.finger(kind)), shortest), longest))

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

    def diode(self, group, kind, current, gate_drive):
        """a diode at the gate voltage, one finger at a longer length where the cascode's own is too wide"""
        process, temp = self.corner.process, self.corner.temp

        def width(l):
            return current / self.tables.point(kind, process, temp, l, gate_drive, gate_drive)["id_w"]

        try:
            return self.fingered(kind, width, self.targets.groups[group]["l"], self.lengths[1])
        except TableError as error:
            raise SizeError(f"{self.where}: {error}") from None

    def replica(self, kind, device, current, copy_current):
        """a copy of device at its length, carrying copy_current at its current density, and the device
        redrawn as the whole fingers that the copy's count sets"""
        copy = max(1, round(device.nf * copy_current / current))
        count = max(1, round(copy * current / copy_current))
        return self.made(kind, copy, device.l), self.made(kind, count, device.l)

    def output_length(self, kind, group, density, gm_id, vds):
        """length at which the output device reaches its gm/id at the density of one replica finger"""
        process, temp = self.corner.process, self.corner.temp

        def excess(l):
            vgs = self.tables.vgs_for(kind, process, temp, l, density, vds)
            return self.tables.point(kind, process, temp, l, vgs, vds)["gm_id"] - gm_id

        shortest, longest = self.targets.groups[group]["l"], self.longest(group)
        try:
            if excess(shortest) <= 0:
                return shortest
            if excess(longest) > 0:
                return longest
            return brentq(excess, shortest, longest, xtol=1e-3)
        except TableError as error:
            raise SizeError(f"{self.where}: {error}") from None

    def design(self, choices):
        corner = self.corner
        vdd = corner.vdd
        groups = self.targets.groups
        devices = {}
        iref = choices.iref

        # bias units, one reference current each; every ratio below is a count of their fingers
        unit_p = self.at_density(PFET, "bias_p", iref, DESIGN_VDS)
        unit_n = self.at_density(NFET, "bias_n", iref, DESIGN_VDS)
        for name in ("MB3", "MB4", "MPB1", "MPB2"):
            devices[name] = unit_p
        for name in ("MB1", "MNB3"):
            devices[name] = unit_n
        devices["MB2"] = self.made(NFET, unit_n.nf * circuit.K, unit_n.l)
        tail_fingers = max(1, round(unit_p.nf * choices.tail / iref))
        devices["MT"] = self.made(PFET, tail_fingers, unit_p.l)
        tail = iref * tail_fingers / unit_p.nf

        # pair, with its area from the offset row
        half = tail / 2
        finger = self.finger(PFET)
        count, pair_rows = pair_fingers(choices.pair_area, choices.pair_l, finger)
        pair = Size(w=round(count * finger, 6), l=snap(choices.pair_l), nf=count)
        devices["M1"] = devices["M2"] = pair
        gm1 = self.pair_gm_id(pair, half) * half

        # legs from the cascode gm over gm1; the sinks copy MNB1, which carries one reference current
        gm_id_n, gm_id_p = groups["cascode_n"]["gm_id"], groups["cascode_p"]["gm_id"]
        leg = choices.cascode_ratio * gm1 / (gm_id_n + gm_id_p)
        sink = self.from_area(NFET, "sink", half + leg, choices.sink_area, 0.5)
        devices["MNB1"], devices["M3"] = self.replica(NFET, sink, half + leg, iref)
        devices["M4"] = devices["M3"]
        sink = iref * devices["M3"].nf / devices["MNB1"].nf
        leg = sink - half
        if leg <= 0:
            raise SizeError(f"{self.where}: the sinks' {sink * 1e6:.4g} uA leave no leg beside half the tail")
        devices["M7"] = devices["M8"] = self.from_area(PFET, "mirror", leg, choices.mirror_area, 0.5)
        devices["M5"] = devices["M6"] = self.at_density(NFET, "cascode_n", leg, 0.5, 0.5)
        devices["M9"] = devices["M10"] = self.at_density(PFET, "cascode_p", leg, 0.5, 0.5)

        # output stage and floating sources with their translinear replicas; each stack carries one reference
        # current through one finger of each replica, so the output devices' length sets their gm/id
        # the mirror leg's gp1 sits below gp, so MFN1 carries most of its leg and is sized for all of it
        stack_p = stack_n = iref
        devices["MNB4"], devices["MPB5"] = unit_n, unit_p
        for kind, group, gm_id, output, replica in ((PFET, "output_p", choices.output_p_gm_id, "MOP", "MOPR"),
                                                    (NFET, "output_n", choices.output_n_gm_id, "MON", "MONR")):
            l = self.output_length(kind, group, iref / self.finger(kind), gm_id, vdd / 2)
            devices[replica] = self.made(kind, 1, l)
            devices[output] = self.made(kind, max(1, round(choices.output / iref)), l)
        floating_p = self.at_density(PFET, "floating", leg / 2, 1.0, 1.2)
        floating_n = self.at_density(NFET, "floating", leg / 2, 1.0, 1.0)
        devices["MFPR"], devices["MFP"] = self.replica(PFET, floating_p, leg / 2, stack_p)
        devices["MFNR"], devices["MFN"] = self.replica(NFET, floating_n, leg / 2, stack_n)
        devices["MFP1"] = devices["MFP"]
        devices["MFN1"] = self.made(NFET, 2 * devices["MFN"].nf, devices["MFN"].l)

        # cascode gates, each a diode at the chosen gate voltage
        vbn2 = choices.vbn2 if choices.vbn2 is not None else self.default_vbn2(devices, sink, leg)
        vbp2 = choices.vbp2 if choices.vbp2 is not None else self.default_vbp2(devices, leg)
        devices["MNB2"] = self.diode("cascode_n", NFET, iref, vbn2)
        devices["MPB3"] = self.diode("cascode_p", PFET, iref, vdd - vbp2)

        # bypass capacitors on the bias lines
        for line, count in choices.bypass:
            name = "MC" + line.upper()
            devices[name] = self.made(circuit.BYPASS[name][0], count, BYPASS_L)

        # start-up; MS1 is the tables' own start-up device, the others whole fingers
        pull, inject, hold = (self.targets.startup[name] for name in STARTUP)
        finger_n = self.finger(NFET)
        devices["MS1"] = Size(w=pull["w"], l=pull["l"], nf=1)
        devices["MS2"] = self.made(NFET, 1, inject["l"] * finger_n / inject["w"])
        devices["MS3"] = self.made(NFET, math.ceil((choices.hold_w or hold["w"]) / finger_n - 1e-9), hold["l"])

        rb = Resistor(width=RB_WIDTH, length=self.rb_length(iref, unit_n, unit_p))
        sizes = Sizes(devices=devices, cc=self.mim(choices.cc), rb=rb, pair_rows=pair_rows)
        design = {"gm1": gm1, "leg": leg, "sink": sink, "tail": tail, "stack_p": stack_p, "stack_n": stack_n,
                  "vbn2": vbn2, "vbp2": vbp2}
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
