import math
import tomllib
from dataclasses import dataclass, field

PASSIVE_WORDS = ("typ", "high", "low")
TOP_KEYS = ("kind", "kit", "corner", "spec")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "stretch", "samples", "statistic", "corners", "about")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    cload: float
    vcm: float
    params: dict = field(hash=False)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bench: str
    measure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    samples: int | None
    statistic: str | None
    corners: tuple
    about: str


@dataclass(frozen=True)
class Specification:
    path: str
    kind: str
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner '{name}'")


def _one_line(text):
    return " ".join(str(text).split())


def _shown(value):
    return f"{value:.12g}"


def _load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except OSError as error:
        raise SpecError(f"{path}: unreadable ({_one_line(error.strerror or error)})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not TOML ({_one_line(error)})") from None


def _unknown(where, entry, known):
    extra = sorted(key for key in entry if key not in known)
    if extra:
        raise SpecError(f"{where}: unknown key {', '.join(extra)}")


def _text(where, entry, key, required=True):
    value = entry.get(key)
    if value is None and not required:
        return None
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: no {key}")
    return value


def _number(where, entry, key, required=True):
    if key not in entry:
        if required:
            raise SpecError(f"{where}: no {key}")
        return None
    value = entry[key]
    # toml gives booleans as bool, which python counts as int
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _tables(path, document, key, label):
    entries = document.get(key)
    if entries is None or entries == []:
        raise SpecError(f"{path}: no {label}")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: {key} is not a list of [[{key}]] tables")
    return entries


def _where(path, label, index, entry):
    name = entry.get("name")
    if isinstance(name, str) and name.strip():
        return f"{path}: {label} '{name}'", name
    raise SpecError(f"{path}: {label} {index}: no name")


def _corner(path, index, entry):
    where, name = _where(path, "corner", index, entry)
    _unknown(where, entry, CORNER_KEYS)
    process = _text(where, entry, "process")
    temp = _number(where, entry, "temp")
    vdd = _number(where, entry, "vdd")

    # passive corners
    words = {}
    for key in ("res", "cap"):
        word = entry.get(key, "typ")
        if word not in PASSIVE_WORDS:
            raise SpecError(f"{where}: {key} {word!r} is not one of {', '.join(PASSIVE_WORDS)}")
        words[key] = word

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where}: params is not a table")
    cload = _number(where, params, "cload")
    vcm = _number(where, params, "vcm")
    return Corner(name, process, temp, vdd, words["res"], words["cap"], cload, vcm, dict(params))


def _row(path, index, entry, known):
    where, name = _where(path, "spec row", index, entry)
    _unknown(where, entry, ROW_KEYS)
    figure = _text(where, entry, "figure")
    bench, dot, measure = figure.partition(".")
    if not dot or not bench or not measure:
        raise SpecError(f"{where}: figure '{figure}' is not bench.figure")

    # limits
    minimum = _number(where, entry, "min", required=False)
    maximum = _number(where, entry, "max", required=False)
    if minimum is None and maximum is None:
        raise SpecError(f"{where}: neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise SpecError(f"{where}: min {_shown(minimum)} is above max {_shown(maximum)}")
    unit = _text(where, entry, "unit")

    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch {stretch!r} is not true or false")
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise SpecError(f"{where}: samples {samples!r} is not a count")
    statistic = _text(where, entry, "statistic", required=False)
    about = entry.get("about", "")
    if not isinstance(about, str):
        raise SpecError(f"{where}: about is not text")

    # corners, all of them unless listed
    corners = entry.get("corners", list(known))
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise SpecError(f"{where}: corners is not a list of corner names")
    strange = [corner for corner in corners if corner not in known]
    if strange:
        raise SpecError(f"{where}: corner {', '.join(repr(corner) for corner in strange)} is not in the file")
    return Row(name, figure, bench, measure, minimum, maximum, unit, stretch, samples, statistic,
               tuple(corners), about)


def _unique(path, label, items):
    seen = set()
    for item in items:
        if item.name in seen:
            raise SpecError(f"{path}: {label} '{item.name}' is given twice")
        seen.add(item.name)


def read(path):
    document = _load(path)
    _unknown(path, document, TOP_KEYS)
    kind = _text(path, document, "kind")
    kit = _text(path, document, "kit")

    corners = tuple(_corner(path, index, entry)
                    for index, entry in enumerate(_tables(path, document, "corner", "corner"), 1))
    _unique(path, "corner", corners)
    known = tuple(corner.name for corner in corners)
    rows = tuple(_row(path, index, entry, known)
                 for index, entry in enumerate(_tables(path, document, "spec", "spec row"), 1))
    _unique(path, "spec row", rows)
    return Specification(str(path), kind, kit, corners, rows)


def check_coverage(spec, tables, passives):
    temperatures = [float(temp) for temp in tables.temperatures]
    for corner in spec.corners:
        where = f"{spec.path}: corner '{corner.name}'"
        if corner.process not in tables.corners:
            raise SpecError(f"{where}: no device tables for process '{corner.process}', "
                            f"only for {', '.join(tables.corners)}")
        if float(corner.temp) not in temperatures:
            listed = ", ".join(f"{temp:g}" for temp in temperatures)
            raise SpecError(f"{where}: no device tables at {_shown(corner.temp)} C, only at {listed} C")
        for key, word in (("res", corner.res), ("cap", corner.cap)):
            if word not in passives.corners:
                raise SpecError(f"{where}: {key} '{word}' has no passive tables, "
                                f"only {', '.join(passives.corners)}")
