import bisect
import json
import sys
import zipfile
import zlib
from pathlib import Path

import numpy as np

from icepole.schema import QUANTITIES, table_name

FLOOR = 1e-12
TINY = 1e-30
CURRENT = 0
AXES = ("l", "vds", "vsb", "vgs")
NOISE = ("noise_gm_id", "noise_id_w", "noise_vgs", "noise_vdsat", "gamma", "flicker_k", "flicker_af")
JUNCTION = ("cj_area", "cj_perimeter")
SCALARS = ("kind", "corner", "temp", "width", "fingers", "noise_vds", "startup_w", "startup_l")
MISMATCH = ("l", "sigma_dvth", "avt", "pooled_avt", "pairs", "seed")
SIZE = ("kind", "width", "fingers")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V", "vr": "V"}
MANIFEST_KEYS = ("kinds", "corners", "temperatures", "lengths")


class TableError(Exception):
    pass


def read_arrays(path, names, error=TableError, every=True):
    """the arrays of an npz file, all of them or only those named, each checked to be finite"""
    if not path.is_file():
        raise error(f"{path}: no such table file")
    try:
        with np.load(path) as stored:
            if not isinstance(stored, np.lib.npyio.NpzFile):
                raise ValueError("not an npz archive")
            arrays = {name: stored[name] for name in stored.files if every or name in names}
    except (zipfile.BadZipFile, zlib.error, EOFError, ValueError, OSError, KeyError) as reason:
        raise error(f"{path}: unreadable ({reason})") from None

    missing = [name for name in names if name not in arrays]
    if missing:
        raise error(f"{path}: no array {', '.join(missing)}")
    for name, value in arrays.items():
        if value.dtype.kind in "fc" and not np.all(np.isfinite(value)):
            raise error(f"{path}: {name} holds {np.count_nonzero(~np.isfinite(value))} values that are not finite")
    return arrays


def read_manifest(root, error=TableError):
    path = Path(root) / "manifest.json"
    if not path.is_file():
        raise error(f"{path}: no manifest, so the tables are missing or their build did not finish")
    try:
        manifest = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as reason:
        raise error(f"{path}: unreadable ({reason})") from None
    if not isinstance(manifest, dict):
        raise error(f"{path}: not a json object")
    return path, manifest


def _shape(path, arrays, name, shape):
    value = arrays[name]
    if value.shape != shape:
        raise TableError(f"{path}: {name} has shape {value.shape}, not {shape}")
    if shape and value.dtype.kind not in "fiu":
        raise TableError(f"{path}: {name} is not numeric")


def _axis(path, arrays, name):
    axis = arrays[name]
    if axis.ndim != 1 or axis.dtype.kind not in "fiu" or len(axis) < 2 or not np.all(np.diff(axis) > 0):
        raise TableError(f"{path}: axis {name} is not a rising list of two or more values")
    return axis.astype(float)


def _lengths(path, lengths, expected):
    if len(lengths) != len(expected) or not np.allclose(lengths, expected, rtol=1e-9, atol=0):
        raise TableError(f"{path}: lengths {_listed(lengths)} um do not match the manifest, {_listed(expected)} um")


def _finger(path, arrays):
    for name in ("width", "fingers"):
        _shape(path, arrays, name, ())
    width, fingers = float(arrays["width"]), float(arrays["fingers"])
    if not width > 0 or not fingers >= 1 or fingers != int(fingers):
        raise TableError(f"{path}: width {width:g} um in {fingers:g} fingers is not a device")
    return width / fingers


def _listed(values):
    return ", ".join(f"{value:g}" for value in values)


def _number(where, name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise TableError(f"{where}: {name} {value!r} is not a number") from None


def _inside(where, name, value, axis):
    unit = UNITS.get(name, "")
    low, high = float(axis[0]), float(axis[-1])
    value = _number(where, name, value)
    if not low <= value <= high:
        raise TableError(f"{where}: {name} {value:g} {unit} is outside the table, {low:g} to {high:g} {unit}")
    return value


def _bracket(values, value):
    """index of the grid interval that holds value, and the fraction of the way along it"""
    low = min(max(bisect.bisect_right(values, value) - 1, 0), len(values) - 2)
    return low, (value - values[low]) / (values[low + 1] - values[low])


def _between(lengths, l):
    # rows and weights of a length, linear in 1/l
    upper = int(np.searchsorted(lengths, l))
    if lengths[upper] == l:
        return [(upper, 1.0)]
    near, far = 1 / float(lengths[upper - 1]), 1 / float(lengths[upper])
    weight = (1 / l - far) / (near - far)
    return [(upper - 1, weight), (upper, 1 - weight)]


class _Table:
    def __init__(self, path, arrays, where):
        self.path = path
        self.where = where
        self.axes = {name: _axis(path, arrays, name) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in QUANTITIES:
            _shape(path, arrays, name, shape)

        # noise points, one row a length
        rows = arrays["noise_gm_id"].shape
        if len(rows) != 2 or rows[0] != shape[0] or rows[1] < 2:
            raise TableError(f"{path}: noise_gm_id has shape {rows}, not ({shape[0]}, points)")
        for name in NOISE:
            _shape(path, arrays, name, rows)
        self.noise = {name: [] for name in ("gamma", "flicker_k", "flicker_af")}
        self.noise_gm_id = []
        for row in range(rows[0]):
            order = np.argsort(arrays["noise_gm_id"][row])
            points = arrays["noise_gm_id"][row][order]
            if not np.all(np.diff(points) > 0):
                raise TableError(f"{path}: noise_gm_id repeats a value at l {self.axes['l'][row]:g} um")
            self.noise_gm_id.append(points)
            for name in self.noise:
                self.noise[name].append(arrays[name][row][order])

        # junction
        self.junction_vr = _axis(path, arrays, "junction_vr")
        for name in JUNCTION:
            _shape(path, arrays, name, self.junction_vr.shape)
        self.junction = {name: arrays[name].astype(float) for name in JUNCTION}

        for name in SCALARS:
            _shape(path, arrays, name, ())
        self.finger = _finger(path, arrays)

        # start-up device, one size, over vds, vsb and vgs
        _shape(path, arrays, "startup_id", shape[1:])
        self.startup_size = (float(arrays["startup_w"]), float(arrays["startup_l"]))
        self.startup_log = np.log(np.maximum(arrays["startup_id"].astype(float), TINY))

        # every quantity and a usable flag in one stack, rising in 1/l
        usable = (arrays["id_w"] >= FLOOR).astype(np.float32)
        stack = np.stack([arrays[name] for name in QUANTITIES] + [usable], axis=-1)[::-1]
        inverse = 1 / self.axes["l"][::-1]
        grid = (inverse, self.axes["vds"], self.axes["vsb"])
        self.stack = np.ascontiguousarray(stack, dtype=np.float32)
        self.grid = [list(map(float, axis)) for axis in grid + (self.axes["vgs"],)]
        self.inverse = inverse

    # multilinear interpolation, except that ID/W goes in its logarithm along vsb and vgs, where it is
    # exponential near threshold; a straight line there put a cascode 5 % high between vsb points
    def interpolate(self, point):
        """every quantity at (1/l, vds, vsb, vgs), or over the vgs axis at (1/l, vds, vsb)"""
        lows, fractions = zip(*(_bracket(self.grid[axis], value) for axis, value in enumerate(point)))
        block = self.stack[tuple(slice(low, low + 2) for low in lows)].astype(float)
        block[..., CURRENT] = np.log(np.maximum(block[..., CURRENT], TINY))
        for axis in reversed(range(len(point))):
            if axis == AXES.index("vds"):
                block[..., CURRENT] = np.exp(block[..., CURRENT])
            first = np.take(block, 0, axis=axis)
            block = first + (np.take(block, 1, axis=axis) - first) * fractions[axis]
        return block

    def coordinates(self, l, vds, vsb, vgs=None):
        l = _inside(self.where, "l", l, self.axes["l"])
        vds = _inside(self.where, "vds", vds, self.axes["vds"])
        vsb = _inside(self.where, "vsb", vsb, self.axes["vsb"])
        point = [float(np.clip(1 / l, self.inverse[0], self.inverse[-1])), vds, vsb]
        if vgs is not None:
            point.append(_inside(self.where, "vgs", vgs, self.axes["vgs"]))
        return point


class Tables:
    def __init__(self, root="build/tables"):
        self.root = Path(root)
        self._tables = {}
        self._mismatch = {}
        self._finger = {}

        path, manifest = read_manifest(self.root)
        for key in MANIFEST_KEYS:
            if not isinstance(manifest.get(key), list) or not manifest[key]:
                raise TableError(f"{path}: no list of {key}")
        for value in manifest["temperatures"] + manifest["lengths"]:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TableError(f"{path}: {value!r} among the temperatures and lengths is not a number")
        self.manifest = manifest
        self.kinds = tuple(manifest["kinds"])
        self.corners = tuple(manifest["corners"])
        self.temperatures = tuple(manifest["temperatures"])
        self.lengths = np.array(manifest["lengths"], dtype=float)

    # names
    def _kind(self, kind):
        if kind not in self.kinds:
            raise TableError(f"unknown kind '{kind}', not one of {', '.join(self.kinds)}")
        return kind

    def _grid_temperature(self, temp):
        try:
            value = float(temp)
        except (TypeError, ValueError):
            raise TableError(f"temperature {temp!r} is not a number") from None
        for known in self.temperatures:
            if value == float(known):
                return known
        raise TableError(f"no table at {value:g} C, only at {_listed(self.temperatures)} C")

    def _table(self, kind, corner, temp):
        self._kind(kind)
        if corner not in self.corners:
            raise TableError(f"unknown corner '{corner}', not one of {', '.join(self.corners)}")
        temp = self._grid_temperature(temp)
        key = (kind, corner, temp)
        if key not in self._tables:
            self._tables[key] = self._load(kind, corner, temp)
        return self._tables[key]

    def _load(self, kind, corner, temp):
        path = self.root / kind / table_name(corner, temp)
        arrays = read_arrays(path, AXES + QUANTITIES + NOISE + ("junction_vr", "startup_id") + JUNCTION + SCALARS)
        label = f"{kind} {corner} {temp:g} C"
        table = _Table(path, arrays, label)
        _lengths(path, table.axes["l"], self.lengths)
        held = (str(arrays["kind"]), str(arrays["corner"]), arrays["temp"].dtype.kind in "fiu" and float(arrays["temp"]))
        if held != (kind, corner, float(temp)):
            raise TableError(f"{path}: holds {arrays['kind']} {arrays['corner']} {arrays['temp']} C, not {label}")
        return table

    def finger(self, kind):
        """unit finger width in um of a kind's tables, the same at every corner and temperature"""
        self._kind(kind)
        if kind not in self._finger:
            found = {}
            for corner in self.corners:
                for temp in self.temperatures:
                    path = self.root / kind / table_name(corner, temp)
                    arrays = read_arrays(path, SIZE, every=False)
                    if str(arrays["kind"]) != kind:
                        raise TableError(f"{path}: holds {arrays['kind']}, not {kind}")
                    found[f"{corner} {float(temp):g} C"] = _finger(path, arrays)
            units = sorted(set(found.values()))
            if len(units) > 1:
                listed = ", ".join(f"{unit:g} um at {next(key for key, value in found.items() if value == unit)}"
                                   for unit in units)
                raise TableError(f"{kind}: the tables disagree on the unit finger, {listed}")
            self._finger[kind] = units[0]
        return self._finger[kind]

    # lookups
    def point(self, kind, corner, temp, l, vgs, vds, vsb=0.0):
        table = self._table(kind, corner, temp)
        values = table.interpolate(table.coordinates(l, vds, vsb, vgs))
        return {name: float(value) for name, value in zip(QUANTITIES, values)}

    def at_gm_id(self, kind, corner, temp, l, gm_id, vds, vsb=0.0):
        vgs = self.vgs_at(kind, corner, temp, l, gm_id, vds, vsb)
        values = self.point(kind, corner, temp, l, vgs, vds, vsb)
        values["vgs"] = vgs
        return values

    def id_w_at(self, kind, corner, temp, l, gm_id, vds, vsb=0.0):
        return self.at_gm_id(kind, corner, temp, l, gm_id, vds, vsb)["id_w"]

    def vgs_at(self, kind, corner, temp, l, gm_id, vds, vsb=0.0):
        table = self._table(kind, corner, temp)
        column = table.interpolate(table.coordinates(l, vds, vsb))
        where = f"{table.where} at l {float(l):g} um, vds {float(vds):g} V, vsb {float(vsb):g} V"
        gm_id = _number(where, "gm/id", gm_id)

        # a point counts only if every table point it is drawn from carries current above the floor
        usable = np.flatnonzero(column[:, -1] >= 1 - 1e-6)
        if not usable.size:
            raise TableError(f"{where}: no vgs gives an ID/W of {FLOOR:g} A/um or more")
        values = column[:, QUANTITIES.index("gm_id")]
        peak = usable[np.argmax(values[usable])]
        side, axis = values[peak:], table.axes["vgs"][peak:]
        greatest, least = float(side[0]), float(side.min())
        if not gm_id <= greatest:
            raise TableError(f"{where}: gm/id {gm_id:g} 1/V is above the greatest, {greatest:.4g} 1/V")
        if not gm_id >= least:
            raise TableError(f"{where}: gm/id {gm_id:g} 1/V is below the least, {least:.4g} 1/V")
        if len(side) == 1:
            return float(axis[0])

        # the long nfet dips past its peak and rises again, so take the crossing of highest vgs and current
        low, high = np.minimum(side[:-1], side[1:]), np.maximum(side[:-1], side[1:])
        step = np.flatnonzero((low <= gm_id) & (gm_id <= high))[-1]
        if side[step + 1] == side[step]:
            return float(axis[step + 1])
        fraction = (gm_id - side[step]) / (side[step + 1] - side[step])
        return float(axis[step] + fraction * (axis[step + 1] - axis[step]))

    def vgs_for(self, kind, corner, temp, l, id_w, vds, vsb=0.0):
        """vgs that carries id_w, linear in log id_w between the grid points above the floor"""
        table = self._table(kind, corner, temp)
        column = table.interpolate(table.coordinates(l, vds, vsb))
        where = f"{table.where} at l {float(l):g} um, vds {float(vds):g} V, vsb {float(vsb):g} V"
        id_w = _number(where, "id/w", id_w)
        usable = column[:, -1] >= 1 - 1e-6
        currents = column[:, QUANTITIES.index("id_w")]
        first = int(np.argmax(usable)) if usable.any() else len(usable)
        if first == len(usable) or not np.all(usable[first:]):
            raise TableError(f"{where}: no rising run of vgs above an ID/W of {FLOOR:g} A/um")
        currents, axis = currents[first:], table.axes["vgs"][first:]
        if not np.all(np.diff(currents) > 0):
            raise TableError(f"{where}: ID/W does not rise with vgs")
        if not currents[0] <= id_w <= currents[-1]:
            raise TableError(f"{where}: id/w {id_w:.4g} A/um is outside {currents[0]:.4g} to {currents[-1]:.4g} A/um")
        return float(np.interp(np.log(id_w), np.log(currents), axis))

    def noise(self, kind, corner, temp, l, gm_id):
        table = self._table(kind, corner, temp)
        l = _inside(table.where, "l", l, table.axes["l"])
        gm_id = _number(table.where, "gm/id", gm_id)
        result = dict.fromkeys(table.noise, 0.0)
        for row, weight in _between(table.axes["l"], l):
            points = table.noise_gm_id[row]
            if not points[0] <= gm_id <= points[-1]:
                raise TableError(f"{table.where} at l {table.axes['l'][row]:g} um: gm/id {gm_id:g} 1/V is outside "
                                 f"the noise points, {points[0]:.4g} to {points[-1]:.4g} 1/V")
            for name, values in table.noise.items():
                result[name] += float(weight * np.interp(gm_id, points, values[row]))
        return result

    def noise_range(self, kind, corner, temp, l):
        """least and greatest gm/id at which noise can be looked up at this length"""
        table = self._table(kind, corner, temp)
        l = _inside(table.where, "l", l, table.axes["l"])
        rows = [row for row, _ in _between(table.axes["l"], l)]
        return (max(float(table.noise_gm_id[row][0]) for row in rows),
                min(float(table.noise_gm_id[row][-1]) for row in rows))

    def startup(self, kind, corner, temp, vgs, vds, vsb=0.0):
        """drain current in A of the characterised start-up device, and its width and length in um"""
        table = self._table(kind, corner, temp)
        point = [_inside(table.where, name, value, table.axes[name])
                 for name, value in (("vds", vds), ("vsb", vsb), ("vgs", vgs))]
        block = table.startup_log
        for axis, value in enumerate(point):
            low, fraction = _bracket(table.grid[axis + 1], value)
            block = block[low] * (1 - fraction) + block[low + 1] * fraction
        return float(np.exp(block)), table.startup_size

    def junction(self, kind, corner, temp, vr):
        table = self._table(kind, corner, temp)
        vr = _inside(table.where, "vr", vr, table.junction_vr)
        return tuple(float(np.interp(vr, table.junction_vr, table.junction[name])) for name in JUNCTION)

    def mismatch(self, kind, l):
        """avt in V um, pooled over the lengths, so the same at every length of the tables"""
        self._kind(kind)
        if kind not in self._mismatch:
            path = self.root / kind / "mismatch.npz"
            arrays = read_arrays(path, MISMATCH)
            lengths = _axis(path, arrays, "l")
            for name in ("sigma_dvth", "avt"):
                _shape(path, arrays, name, lengths.shape)
            for name in ("pooled_avt", "pairs", "seed"):
                _shape(path, arrays, name, ())
            _lengths(path, lengths, self.lengths)
            pooled = float(arrays["pooled_avt"])
            if not pooled > 0:
                raise TableError(f"{path}: pooled_avt {pooled:g} V um is not positive")
            self._mismatch[kind] = (lengths, pooled)
        lengths, pooled = self._mismatch[kind]
        _inside(f"{kind} mismatch", "l", l, lengths)
        return pooled

    def extreme(self, quantity, kind, l, vgs, vds, vsb=0.0, pick="max", corners=None, temps=None):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}', not one of {', '.join(QUANTITIES)}")
        if pick not in ("max", "min"):
            raise TableError(f"pick '{pick}' is neither max nor min")
        corners = self.corners if corners is None else corners
        temps = self.temperatures if temps is None else temps
        best = None
        for corner in corners:
            for temp in temps:
                value = self.point(kind, corner, temp, l, vgs, vds, vsb)[quantity]
                if best is None or (value > best[2] if pick == "max" else value < best[2]):
                    best = (corner, temp, value)
        if best is None:
            raise TableError("no corner or temperature to search")
        return best


def main(args):
    try:
        values = Tables(args.tables).point(args.kind, args.corner, args.temp, args.l, args.vgs, args.vds, args.vsb)
    except TableError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    print(f"ID/W    {values['id_w'] * 1e6:.4g} uA/um")
    print(f"gm/ID   {values['gm_id']:.4g} 1/V")
    print(f"gm/gds  {values['gm_gds']:.4g}")
    print(f"fT      {values['ft'] / 1e6:.4g} MHz")
    return 0
