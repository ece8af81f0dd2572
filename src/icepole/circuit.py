from dataclasses import dataclass, field

from scipy.optimize import brentq

from icepole.tables import TableError

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
K = 4

# kind, drain, gate, source, body of every device of opamp
DEVICES = {
    # bias generator
    "MB1": (NFET, "vbn", "vbn", "vss", "vss"),
    "MB2": (NFET, "vbp", "vbn", "rb", "vss"),
    "MB3": (PFET, "vbn", "vbp", "vdd", "vdd"),
    "MB4": (PFET, "vbp", "vbp", "vdd", "vdd"),
    "MS1": (PFET, "st", "vss", "vdd", "vdd"),
    "MS2": (NFET, "vbp", "st", "vbn", "vss"),
    "MS3": (NFET, "st", "vbn", "vss", "vss"),
    # cascode and replica bias
    "MPB1": (PFET, "vbn1", "vbp", "vdd", "vdd"),
    "MNB1": (NFET, "vbn1", "vbn1", "vss", "vss"),
    "MPB2": (PFET, "vbn2", "vbp", "vdd", "vdd"),
    "MNB2": (NFET, "vbn2", "vbn2", "vss", "vss"),
    "MNB3": (NFET, "vbp2", "vbn", "vss", "vss"),
    "MPB3": (PFET, "vbp2", "vbp2", "vdd", "vdd"),
    "MNB4": (NFET, "vpf", "vbn", "vss", "vss"),
    "MOPR": (PFET, "pa", "pa", "vdd", "vdd"),
    "MFPR": (PFET, "vpf", "vpf", "pa", "vdd"),
    "MPB5": (PFET, "vnf", "vbp", "vdd", "vdd"),
    "MFNR": (NFET, "vnf", "vnf", "nb", "vss"),
    "MONR": (NFET, "nb", "nb", "vss", "vss"),
    # amplifier
    "MT": (PFET, "t", "vbp", "vdd", "vdd"),
    "M1": (PFET, "x1", "inn", "t", "t"),
    "M2": (PFET, "x2", "inp", "t", "t"),
    "M3": (NFET, "x1", "vbn1", "vss", "vss"),
    "M4": (NFET, "x2", "vbn1", "vss", "vss"),
    "M5": (NFET, "gn1", "vbn2", "x1", "vss"),
    "M6": (NFET, "gn", "vbn2", "x2", "vss"),
    "M7": (PFET, "y1", "gp1", "vdd", "vdd"),
    "M8": (PFET, "y2", "gp1", "vdd", "vdd"),
    "M9": (PFET, "gp1", "vbp2", "y1", "vdd"),
    "M10": (PFET, "gp", "vbp2", "y2", "vdd"),
    "MFP1": (PFET, "gn1", "vpf", "gp1", "vdd"),
    "MFN1": (NFET, "gp1", "vnf", "gn1", "vss"),
    "MFP": (PFET, "gn", "vpf", "gp", "vdd"),
    "MFN": (NFET, "gp", "vnf", "gn", "vss"),
    "MOP": (PFET, "out", "gp", "vdd", "vdd"),
    "MON": (NFET, "out", "gn", "vss", "vss"),
}

# bias lines, each held only by its own diode or replica stack
LINES = ("vbp", "vbn", "vbn1", "vbn2", "vbp2", "vpf", "vnf")

# MOS capacitors that a sizing may add, one a bias line, gate on the line and the rest on its rail
BYPASS = {
    "MCVBP": (PFET, "vdd", "vbp", "vdd", "vdd"),
    "MCVBP2": (PFET, "vdd", "vbp2", "vdd", "vdd"),
    "MCVPF": (PFET, "vdd", "vpf", "vdd", "vdd"),
    "MCVBN": (NFET, "vss", "vbn", "vss", "vss"),
    "MCVBN1": (NFET, "vss", "vbn1", "vss", "vss"),
    "MCVBN2": (NFET, "vss", "vbn2", "vss", "vss"),
    "MCVNF": (NFET, "vss", "vnf", "vss", "vss"),
}

# the small-signal model leaves out the start-up devices: MS2 is off, MS3 sits in deep triode holding st at vss,
# and the tables do not hold MS1 at its size
STARTUP = ("MS1", "MS2", "MS3")

# devices that must stay saturated; diodes are saturated by their connection and the replica
# floating source may turn one side off
SATURATED = ("MB2", "MB3", "MPB1", "MPB2", "MNB3", "MNB4", "MPB5", "MT", "M1", "M2", "M3", "M4", "M5", "M6",
             "M7", "M8", "M9", "M10", "MFP", "MFN", "MOP", "MON")

# the start-up injector is off in operation and its holder sits in deep triode
OFF = ("MS2", "MS3")

# devices whose current is drawn from vdd
SUPPLY = ("MB3", "MB4", "MS1", "MPB1", "MPB2", "MPB3", "MOPR", "MPB5", "MT", "M7", "M8", "MOP")

# pmos whose body is on vdd and whose source is not, which draw their isub from vdd beside the supply devices
BODY_SUPPLY = tuple(name for name, (kind, _, _, source, body) in DEVICES.items()
                    if kind == PFET and body == "vdd" and source != "vdd")

# the kit's layout convention of source and drain diffusion, 0.29 um long, shared between fingers
DIFFUSION = 0.29

# the tables' substrate current and its slope, each over the drain's terminal figure
SUBSTRATE = ("isub_id", "gsub_gds")

# the charge block of gate, drain and source with the overlaps, its diagonal dQ/dV and the rest -dQ/dV, in F;
# the tables hold each over the width as the key with _w
CHARGES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")

# table ranges that the solver keeps a device point inside
VDS_RANGE = (0.1, 3.3)
VSB_RANGE = (0.0, 1.5)
VGS_RANGE = (0.0, 3.3)

# the start-up pull-up is longer than the device tables, so its small-signal figures come from their
# longest length and its current from the start-up table
STARTUP_TABLE_LENGTH = 8.0

SWEEPS = 4

# the amplifier's nodes are swept until none moves by more than this, within a count of sweeps
SETTLE_SWEEPS = 40
SETTLED_VOLTAGE = 1e-5
BETA_RANGE = (1e-8, 2e-4)
BETA_STEPS = 40


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    nf: int = 1


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Resistor:
    width: float
    length: float


@dataclass(frozen=True)
class Sizes:
    devices: dict
    cc: Capacitor
    rb: Resistor
    pair_rows: int = 2

    def __post_init__(self):
        missing = sorted(set(DEVICES) - set(self.devices))
        unknown = sorted(set(self.devices) - set(DEVICES) - set(BYPASS))
        if missing or unknown:
            raise CircuitError(f"sizes: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")


@dataclass
class Point:
    name: str
    kind: str
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float
    id: float
    isub: float
    gm: float
    gds: float
    gsub: float
    gmb: float
    vth: float
    vdsat: float
    cgg: float
    cgd: float
    cgs: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float
    inside: bool

    @property
    def headroom(self):
        return self.vds - self.vdsat

    @property
    def gm_id(self):
        return self.gm / self.id


@dataclass
class OperatingPoint:
    environment: object
    nodes: dict
    points: dict
    currents: dict
    rb: float
    hold: float
    notes: list = field(default_factory=list)

    @property
    def supply(self):
        return sum(self.points[name].id for name in SUPPLY) + sum(self.points[name].isub for name in BODY_SUPPLY)


def terminals(name):
    """kind, drain, gate, source and body of a device of opamp or of a bypass device"""
    if name in DEVICES:
        return DEVICES[name]
    if name in BYPASS:
        return BYPASS[name]
    raise CircuitError(f"{name} is neither a device of opamp nor a bypass device")


def diffusion(w, nf):
    """drain and source area (um2) and perimeter (um) of a device of nf fingers"""
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (drains * finger * DIFFUSION, sources * finger * DIFFUSION,
            2 * drains * (finger + DIFFUSION), 2 * sources * (finger + DIFFUSION))


def magnitudes(kind, vd, vg, vs, vb):
    if kind == NFET:
        return vg - vs, vd - vs, vs - vb
    return vs - vg, vs - vd, vb - vs


def _clamp(value, bounds):
    return min(max(value, bounds[0]), bounds[1])


class Solver:
    """operating point of opamp in the unity-gain follower at one corner, from the device tables"""

    def __init__(self, tables, passives, sizes, environment):
        self.tables = tables
        self.passives = passives
        self.sizes = sizes
        self.env = environment
        self.table_corner = environment.process
        self.temp = environment.temp

    # one device
    def _id_w(self, kind, l, vgs, vds, vsb):
        point = self.tables.point(kind, self.table_corner, self.temp, l, _clamp(vgs, VGS_RANGE),
                                  _clamp(vds, VDS_RANGE), _clamp(vsb, VSB_RANGE))
        return point["id_w"]

    def current(self, name, vgs, vds, vsb=0.0):
        kind = DEVICES[name][0]
        size = self.sizes.devices[name]
        return self._id_w(kind, size.l, vgs, vds, vsb) * size.w

    def vgs(self, name, current, vds, vsb=0.0):
        kind = DEVICES[name][0]
        size = self.sizes.devices[name]
        try:
            return self.tables.vgs_for(kind, self.table_corner, self.temp, size.l, current / size.w,
                                       _clamp(vds, VDS_RANGE), _clamp(vsb, VSB_RANGE))
        except TableError as error:
            raise CircuitError(f"{self.env.name}: {name} at {current * 1e6:.4g} uA: {error}") from None

    def diode(self, name, current, vsb=0.0):
        value = 1.0
        for _ in range(SWEEPS):
            value = self.vgs(name, current, value, vsb)
        return value

    # bias generator
    def beta_multiplier(self):
        vdd = self.env.vdd
        rb = self.passives.resistance(self.env.res, self.temp, self.sizes.rb.width, self.sizes.rb.length)

        def legs(current):
            vsg4 = self.diode("MB4", current)
            vgs1 = 1.0
            for _ in range(SWEEPS):
                left = self.current("MB3", vsg4, vdd - vgs1)
                vgs1 = self.diode("MB1", left)
            drop = current * rb
            pulled = self.current("MB2", vgs1 - drop, vdd - vsg4 - drop, drop)
            return pulled - current, vsg4, vgs1, left

        low, high = self._bracket(legs)
        iref = brentq(lambda current: legs(current)[0], low, high, xtol=1e-12, rtol=1e-10)
        _, vsg4, vgs1, left = legs(iref)
        return iref, rb, vdd - vsg4, vgs1, left

    def _bracket(self, legs):
        """currents around the loop's operating point; where the tables do not reach the wide bracket,
        a scan over the currents they do reach takes its place"""
        low, high = BETA_RANGE
        try:
            if legs(low)[0] > 0 > legs(high)[0]:
                return low, high
        except CircuitError:
            pass
        currents = [low * (high / low) ** (step / BETA_STEPS) for step in range(BETA_STEPS + 1)]
        found = []
        for current in currents:
            try:
                found.append((current, legs(current)[0]))
            except CircuitError:
                continue
        for (first, above), (second, below) in zip(found, found[1:]):
            if above > 0 > below:
                return first, second
        raise CircuitError(f"{self.env.name}: the beta multiplier has no operating point between "
                           f"{low * 1e6:g} and {high * 1e6:g} uA")

    def solve(self):
        vdd, vcm = self.env.vdd, self.env.vcm

        # tables without the substrate current fail here, before the bracket search takes their error for a
        # current outside the tables
        for name in ("MB1", "MB4"):
            self._values(DEVICES[name][0], self.sizes.devices[name].l, 1.0, 1.0, 0.0)

        iref, rb, vbp, vbn, left = self.beta_multiplier()
        vsg = vdd - vbp
        nodes = {"vdd": vdd, "vss": 0.0, "inp": vcm, "inn": vcm, "out": vcm, "vbp": vbp, "vbn": vbn,
                 "rb": iref * rb}

        # branches of the bias lines
        def from_vbp(name, drain):
            return self.current(name, vsg, vdd - drain)

        def from_vbn(name, drain):
            return self.current(name, vbn, drain)

        vbn1 = vbn2 = vbp2 = vpf = vnf = vdd / 2
        for _ in range(SWEEPS):
            vbn1 = self.diode("MNB1", from_vbp("MPB1", vbn1))
            vbn2 = self.diode("MNB2", from_vbp("MPB2", vbn2))
            vbp2 = vdd - self.diode("MPB3", from_vbn("MNB3", vbp2))
            stack_p = from_vbn("MNB4", vpf)
            pa = vdd - self.diode("MOPR", stack_p)
            vpf = pa - self.diode("MFPR", stack_p, vdd - pa)
            stack_n = from_vbp("MPB5", vnf)
            nb = self.diode("MONR", stack_n)
            vnf = nb + self.diode("MFNR", stack_n, nb)
        nodes.update(vbn1=vbn1, vbn2=vbn2, vbp2=vbp2, vpf=vpf, vnf=vnf, pa=pa, nb=nb)

        # amplifier, swept because the fold and stage nodes set each other's drain voltages
        x = 0.5
        gn = gn1 = 1.0
        gp = gp1 = y = vdd - 1.0
        t = vcm + 1.0
        guess = None
        for _ in range(SETTLE_SWEEPS):
            before = (t, x, y, gp1, gn1, gp, gn)
            tail = from_vbp("MT", t)
            t = vcm + self.vgs("M1", tail / 2, t - x)
            sink = self.current("M3", vbn1, x)
            leg = sink - tail / 2
            if leg <= 0:
                raise CircuitError(f"{self.env.name}: the sinks carry {sink * 1e6:.4g} uA, less than half the "
                                   f"tail, {tail / 2 * 1e6:.4g} uA")
            x = vbn2 - self.vgs("M5", leg, gn1 - x, x)
            x = max(x, VDS_RANGE[0] / 2)
            gp1 = vdd - self.vgs("M7", leg, vdd - y)
            y = vbp2 + self.vgs("M9", leg, y - gp1, vdd - y)
            gn1 = self._replica(leg, gp1, vpf, vnf)
            gp, gn = self._output(leg, vpf, vnf, guess)
            guess = gn
            if max(abs(new - old) for new, old in zip((t, x, y, gp1, gn1, gp, gn), before)) < SETTLED_VOLTAGE:
                break
        else:
            raise CircuitError(f"{self.env.name}: the amplifier's nodes did not settle in {SETTLE_SWEEPS} sweeps")
        nodes.update(t=t, x1=x, x2=x, y1=y, y2=y, gp1=gp1, gn1=gn1, gp=gp, gn=gn)

        # start-up node, where MS1 and MS3 carry the same current; below the tables' least vds
        # MS3 is taken as holding it there, which bounds the node from above
        def startup(node):
            return self._startup_current(vdd - node) - self.current("MS3", vbn, node)

        low, high = VDS_RANGE[0], vdd - VDS_RANGE[0]
        pull = self._startup_current(vdd - low)
        hold = self.current("MS3", vbn, low) / pull
        if hold >= 1:
            nodes["st"] = low
        elif startup(high) < 0:
            nodes["st"] = brentq(startup, low, high, xtol=1e-6)
        else:
            nodes["st"] = high

        points = {name: self.point(name, nodes) for name in DEVICES}
        points.update((name, self.point(name, nodes)) for name in BYPASS if name in self.sizes.devices)
        points["MS1"].id = self._startup_current(vdd - nodes["st"])
        points["MS3"].id = points["MS1"].id
        currents = {"iref": iref, "mirror_left": left, "tail": points["MT"].id, "sink": points["M3"].id,
                    "leg": points["M3"].id - points["MT"].id / 2, "output": points["MOP"].id,
                    "output_n": points["MON"].id, "stack_p": points["MNB4"].id, "stack_n": points["MPB5"].id,
                    "startup": points["MS1"].id, "startup_leak": points["MS2"].id}
        result = OperatingPoint(self.env, nodes, points, currents, rb, hold)
        result.currents["supply"] = result.supply
        for name, point in points.items():
            if not point.inside and name not in OFF and name not in BYPASS:
                result.notes.append(f"{name} sits outside the tables (vgs {point.vgs:.3f}, vds {point.vds:.3f}, "
                                    f"vsb {point.vsb:.3f} V)")
        return result

    def _startup_current(self, vsd):
        size = self.sizes.devices["MS1"]
        current, (width, length) = self.tables.startup(PFET, self.table_corner, self.temp, self.env.vdd,
                                                       _clamp(vsd, VDS_RANGE))
        if abs(size.w - width) > 1e-9 or abs(size.l - length) > 1e-9:
            raise CircuitError(f"MS1 is {size.w:g}/{size.l:g} um, but the tables hold the start-up device "
                               f"at {width:g}/{length:g} um")
        return current

    def _floating(self, suffix, high, low, vpf, vnf):
        vdd = self.env.vdd
        pmos = self.current("MFP" + suffix, high - vpf, high - low, vdd - high)
        nmos = self.current("MFN" + suffix, vnf - low, high - low, low)
        return pmos + nmos

    def _replica(self, leg, gp1, vpf, vnf):
        def excess(gn1):
            return self._floating("1", gp1, gn1, vpf, vnf) - leg

        low, high = 0.05, gp1 - VDS_RANGE[0]
        if not excess(low) > 0 > excess(high):
            raise CircuitError(f"{self.env.name}: the replica floating source cannot carry the leg "
                               f"current, {leg * 1e6:.4g} uA, between gn1 {low:g} and {high:.3g} V")
        return brentq(excess, low, high, xtol=1e-6)

    def _output(self, leg, vpf, vnf, guess=None):
        vdd, out = self.env.vdd, self.env.vcm

        def stage(gn):
            def excess(gp):
                return self._floating("", gp, gn, vpf, vnf) - leg

            low, high = gn + VDS_RANGE[0], vdd - 0.05
            if not excess(low) < 0 < excess(high):
                return None
            return brentq(excess, low, high, xtol=1e-6)

        def balance(gn):
            gp = stage(gn)
            if gp is None:
                return None
            return self.current("MOP", vdd - gp, vdd - out) - self.current("MON", gn, out)

        # brackets widen around the last solution before the whole range is scanned
        grid = [0.3 + 0.05 * step for step in range(int((vdd - 0.9) / 0.05))]
        if guess is not None:
            grid = sorted({round(guess + sign * step, 6) for step in (0.02, 0.05, 0.1, 0.2) for sign in (-1, 1)}
                          | {guess}) + grid
        previous = None
        for gn in grid:
            value = balance(gn) if 0.05 < gn < vdd - 0.2 else None
            if value is None:
                continue
            if previous is not None and previous[1] * value < 0:
                low, high = sorted((previous[0], gn))
                gn = brentq(balance, low, high, xtol=1e-6)
                return stage(gn), gn
            previous = (gn, value)
        raise CircuitError(f"{self.env.name}: the output stage has no balanced point with a leg of "
                           f"{leg * 1e6:.4g} uA")

    def _values(self, kind, l, vgs, vds, vsb):
        values = self.tables.point(kind, self.table_corner, self.temp, l, vgs, vds, vsb)
        missing = [key for key in SUBSTRATE if key not in values]
        if missing:
            raise CircuitError(f"{self.env.name}: the {kind} tables hold no {' or '.join(missing)}, so they were "
                               "made before the substrate current was characterised; build the tables again")
        return values

    def point(self, name, nodes):
        kind, d, g, s, b = terminals(name)
        size = self.sizes.devices[name]
        vgs, vds, vsb = magnitudes(kind, nodes[d], nodes[g], nodes[s], nodes[b])
        inside = (VGS_RANGE[0] <= vgs <= VGS_RANGE[1] and VDS_RANGE[0] <= vds <= VDS_RANGE[1]
                  and VSB_RANGE[0] <= vsb <= VSB_RANGE[1])
        if name == "MS1":
            inside = True
        # a bypass device has its drain and source on the rail, so its vds of 0 is read at the tables' least, 0.1 V
        length = min(size.l, STARTUP_TABLE_LENGTH) if name == "MS1" else size.l
        values = self._values(kind, length, _clamp(vgs, VGS_RANGE), _clamp(vds, VDS_RANGE), _clamp(vsb, VSB_RANGE))
        missing = [f"{key}_w" for key in CHARGES if f"{key}_w" not in values]
        if missing:
            raise CircuitError(f"{self.env.name}: the {kind} tables hold no {', '.join(missing)}, so they were made "
                               "before the charge matrix was characterised; build the tables again")
        current = values["id_w"] * size.w
        gm = values["gm_id"] * current
        gds = gm / values["gm_gds"]
        return Point(name=name, kind=kind, w=size.w, l=size.l, vgs=vgs, vds=vds, vsb=vsb, id=current,
                     isub=values["isub_id"] * current, gm=gm, gds=gds, gsub=values["gsub_gds"] * gds,
                     gmb=values["gmb_id"] * current, vth=values["vth"], vdsat=values["vdsat"], inside=inside,
                     **{key: values[f"{key}_w"] * size.w for key in CHARGES})


def operating_point(tables, passives, sizes, environment):
    return Solver(tables, passives, sizes, environment).solve()


# small-signal devices and passives of the follower loop
def _junction(tables, environment, kind, area, perimeter, reverse):
    cj_area, cj_perimeter = tables.junction(kind, environment.process, environment.temp,
                                            _clamp(reverse, (0.0, 3.3)))
    return cj_area * area + cj_perimeter * perimeter


def modelled(sizes):
    """the devices of the small-signal model: every device of opamp but the start-up's, and the sizing's bypass
    devices"""
    return [name for name in DEVICES if name not in STARTUP] + [name for name in BYPASS if name in sizes.devices]


def small_signal(tables, sizes, op):
    """each device's conductances, its charge block of gate, drain and source, and its drain's and source's
    junctions to the body, cdb and csb"""
    devices = {}
    for name in modelled(sizes):
        point = op.points.get(name)
        if point is None:
            raise CircuitError(f"{op.environment.name}: no operating point of {name}")
        charges = {key: getattr(point, key) for key in CHARGES}
        # a bypass device's drain, source and body sit on its rail, so that only its gate's charge lands
        if name in BYPASS:
            devices[name] = {"gm": 0.0, "gds": 0.0, "gsub": 0.0, "gmb": 0.0, **charges, "cdb": 0.0, "csb": 0.0}
            continue
        kind, _, _, s, b = DEVICES[name]
        size = sizes.devices[name]
        drain_area, source_area, drain_perimeter, source_perimeter = diffusion(size.w, size.nf)
        devices[name] = {
            "gm": point.gm, "gds": point.gds, "gsub": point.gsub, "gmb": point.gmb if s != b else 0.0, **charges,
            "cdb": _junction(tables, op.environment, kind, drain_area, drain_perimeter, point.vds + point.vsb),
            "csb": _junction(tables, op.environment, kind, source_area, source_perimeter, point.vsb),
        }
    return devices


def loop_passives(passives, sizes, environment, drawn=False):
    """the loop's passives as the schematic holds them; drawn adds the MIM's bottom plate to the substrate and the
    coupling of its plates' wiring, which only the layout has, since the kit's MIM model has two terminals"""
    cc = sizes.cc
    each = passives.capacitance(environment.cap, environment.temp, cc.w, cc.l) * cc.count
    parasitic = passives.mim_parasitics(cc.w, cc.l) if drawn else {"bottom_substrate": 0.0, "top_bottom": 0.0}
    return {
        "cc1": each, "cc2": each, "cload": environment.cload,
        "cc1_bottom": parasitic["bottom_substrate"] * cc.count,
        "cc2_bottom": parasitic["bottom_substrate"] * cc.count,
        "cc1_coupling": parasitic["top_bottom"] * cc.count,
        "cc2_coupling": parasitic["top_bottom"] * cc.count,
        "rb": passives.resistance(environment.res, environment.temp, sizes.rb.width, sizes.rb.length),
    }


def compensation(passives, sizes, environment):
    values = loop_passives(passives, sizes, environment)
    return values["cc1"] + values["cc2"]


# stability reads the topology above when it is imported, so it is imported where it is called

def loop(tables, passives, sizes, op, lines=()):
    """the loop's analysis, with the cost in phase margin of each of lines"""
    from icepole import stability

    devices = small_signal(tables, sizes, op)
    return stability.analyse(devices, loop_passives(passives, sizes, op.environment), op.environment.name,
                             lines=lines)


def line_costs(tables, passives, sizes, op):
    """phase margin in degrees with each bias line held at AC ground less that with every line free"""
    from icepole import stability

    devices = small_signal(tables, sizes, op)
    return stability.line_costs(devices, loop_passives(passives, sizes, op.environment), op.environment.name)

