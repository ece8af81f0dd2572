import math

from icepole import check, circuit, spec, stability
from icepole.circuit import CircuitError
from icepole.passives import PassiveError, Passives
from icepole.stability import StabilityError
from icepole.tables import TableError, Tables


class ModelError(Exception):
    pass


ERRORS = (CircuitError, StabilityError, TableError, PassiveError, check.CheckError)


def _number(where, table, key):
    try:
        return check._entry(where, table, key)
    except check.CheckError as error:
        raise ModelError(str(error)) from None


def _whole(where, table, key):
    value = _number(where, table, key)
    if value != int(value) or value < 1:
        raise ModelError(f"{where}: {key} {value:g} is not a whole number")
    return int(value)


def sizes_of(sizing):
    """the device and passive sizes that the sizing records"""
    devices = sizing.get("devices")
    passives = sizing.get("passives")
    if not isinstance(devices, dict) or not isinstance(passives, dict):
        raise ModelError("sizing: no devices or passives")
    found = {}
    present = [name for name in circuit.BYPASS if name in devices]
    for name in list(circuit.DEVICES) + present:
        if name not in devices:
            raise ModelError(f"sizing: no device {name}")
        where = f"sizing device {name}"
        found[name] = circuit.Size(_number(where, devices[name], "w"), _number(where, devices[name], "l"),
                                   _whole(where, devices[name], "nf"))
    cc = passives.get("cc")
    rb = passives.get("rb")
    pair = sizing.get("pair")
    if not isinstance(cc, dict) or not isinstance(rb, dict) or not isinstance(pair, dict):
        raise ModelError("sizing: no cc, rb or pair")
    try:
        return circuit.Sizes(found,
                             circuit.Capacitor(_number("sizing cc", cc, "w"), _number("sizing cc", cc, "l"),
                                               _whole("sizing cc", cc, "count")),
                             circuit.Resistor(_number("sizing rb", rb, "width"), _number("sizing rb", rb, "length")),
                             _whole("sizing pair", pair, "rows"))
    except CircuitError as error:
        raise ModelError(str(error)) from None


def environment(sizing, name):
    entry = check._section("sizing", sizing, "corners").get(name)
    if not isinstance(entry, dict):
        raise ModelError(f"sizing: no corner {name}")
    where = f"sizing corner {name}"
    words = {}
    for key in ("process", "res", "cap"):
        if not isinstance(entry.get(key), str):
            raise ModelError(f"{where}: no {key}")
        words[key] = entry[key]
    return spec.Corner(name, words["process"], _number(where, entry, "temp"), _number(where, entry, "vdd"),
                       words["res"], words["cap"], _number(where, entry, "cload"), _number(where, entry, "vcm"), {})


class Model:
    """the sizer's models of the sized block, evaluated at its own or at a simulated operating point"""

    def __init__(self, sizing, tables_folder):
        self.sizing = sizing
        self.sizes = sizes_of(sizing)
        try:
            self.tables = Tables(tables_folder)
            self.passives = Passives(tables_folder)
        except (TableError, PassiveError) as error:
            raise ModelError(str(error)) from None

    def environment(self, corner):
        return environment(self.sizing, corner)

    def operating_point(self, corner):
        try:
            return circuit.operating_point(self.tables, self.passives, self.sizes, self.environment(corner))
        except ERRORS as error:
            raise ModelError(f"{corner}: {error}") from None

    def at_nodes(self, corner, nodes):
        """the tables' device points at given node voltages, as the solver would read them there"""
        env = self.environment(corner)
        missing = sorted({net for terminals in circuit.DEVICES.values() for net in terminals[1:]} - set(nodes))
        if missing:
            raise ModelError(f"{corner}: no voltage of {', '.join(missing)}")
        solver = circuit.Solver(self.tables, self.passives, self.sizes, env)
        try:
            points = {name: solver.point(name, nodes) for name in self.sizes.devices}
        except ERRORS as error:
            raise ModelError(f"{corner}: {error}") from None
        return circuit.OperatingPoint(env, dict(nodes), points, {}, 0.0, 0.0)

    def small_signal(self, op):
        try:
            return circuit.small_signal(self.tables, self.sizes, op)
        except ERRORS as error:
            raise ModelError(f"{op.environment.name}: {error}") from None

    def passives_of(self, corner):
        try:
            return circuit.loop_passives(self.passives, self.sizes, self.environment(corner))
        except ERRORS as error:
            raise ModelError(f"{corner}: {error}") from None

    def margins(self, corner, devices, passives=None):
        passives = self.passives_of(corner) if passives is None else passives
        try:
            return stability.analyse(devices, passives, corner).margins
        except StabilityError as error:
            raise ModelError(str(error)) from None

    def node_capacitance(self, corner, nodes):
        """capacitance of the named nodes to everything but out, where Cc and its coupling land"""
        passives = self.passives_of(corner)
        try:
            network = stability.follower(self.small_signal(self.operating_point(corner)), passives)
            _, capacitance, _ = network.system(stability.DRIVE)
        except StabilityError as error:
            raise ModelError(f"{corner}: {error}") from None
        total = sum(capacitance[network.index(node), network.index(node)] for node in nodes)
        for node, suffix in (("x2", "1"), ("y2", "2")):
            if node in nodes:
                total -= passives[f"cc{suffix}"] + passives[f"cc{suffix}_coupling"]
        if not math.isfinite(total) or total <= 0:
            raise ModelError(f"{corner}: capacitance of {', '.join(nodes)} is {total:g} F")
        return float(total)
