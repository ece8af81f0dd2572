import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Real

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
FIGURES = 4
COLUMNS = ("row", "unit", "limit", "worst", "corner", "least", "greatest", "margin")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    row: str
    minimum: float | None
    maximum: float | None
    worst: float | None
    corner: str | None
    least: float
    least_corner: str
    greatest: float
    greatest_corner: str
    margin: float | None
    side: str | None

    @property
    def met(self):
        return None if self.margin is None else self.margin >= 0


def _number(row, what, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ReportError(f"{row}: {what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ReportError(f"{row}: {what} {value} is not finite")
    return value


def _ordered(row, values, corners):
    if not isinstance(values, Mapping):
        raise ReportError(f"{row}: values are not a mapping of corner to value")
    if not values:
        raise ReportError(f"{row}: no values")
    if corners is None:
        return list(values)

    corners = list(corners)
    for corner in corners:
        if corners.count(corner) > 1:
            raise ReportError(f"{row}: corner {corner} is listed twice")
        if corner not in values:
            raise ReportError(f"{row}: no value at corner {corner}")
    for corner in values:
        if corner not in corners:
            raise ReportError(f"{row}: corner {corner} is not one of {', '.join(corners)}")
    return corners


def _side(minimum, maximum, least, greatest):
    low = None if minimum is None else least - minimum
    high = None if maximum is None else maximum - greatest
    if low is None and high is None:
        return None, None
    if high is None or (low is not None and low <= high):
        return "min", low
    return "max", high


def worst(row, values, minimum=None, maximum=None, corners=None):
    """Worst corner of one row against its limits.

    A tie goes to the corner that comes first in corners, or in values when
    corners is None. A row with both limits and equal margins reports its min side.
    """
    order = _ordered(row, values, corners)
    numbers = {corner: _number(row, f"value at {corner}", values[corner]) for corner in order}
    if minimum is not None:
        minimum = _number(row, "min", minimum)
    if maximum is not None:
        maximum = _number(row, "max", maximum)
    if minimum is not None and maximum is not None and minimum > maximum:
        raise ReportError(f"{row}: min {minimum:g} is above max {maximum:g}")

    # strict comparisons, so the first of equal values stays
    least_corner = greatest_corner = order[0]
    for corner in order[1:]:
        if numbers[corner] < numbers[least_corner]:
            least_corner = corner
        if numbers[corner] > numbers[greatest_corner]:
            greatest_corner = corner
    least, greatest = numbers[least_corner], numbers[greatest_corner]

    side, margin = _side(minimum, maximum, least, greatest)
    if side is None:
        value, corner = None, None
    elif side == "min":
        value, corner = least, least_corner
    else:
        value, corner = greatest, greatest_corner
    return Worst(row, minimum, maximum, value, corner, least, least_corner, greatest, greatest_corner, margin, side)


def _figure(value):
    if value is None:
        return "-"
    text = f"{value:#.{FIGURES}g}"
    return text[:-1] if text.endswith(".") else text


def _limit(result):
    if result.minimum is not None and result.maximum is not None:
        return f"{_figure(result.minimum)} to {_figure(result.maximum)}"
    if result.minimum is not None:
        return f"min {_figure(result.minimum)}"
    if result.maximum is not None:
        return f"max {_figure(result.maximum)}"
    return "none"


def table(results, units=None):
    units = units or {}
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for result in results:
        cells = (
            result.row,
            units.get(result.row, ""),
            _limit(result),
            _figure(result.worst),
            result.corner or "-",
            f"{_figure(result.least)} ({result.least_corner})",
            f"{_figure(result.greatest)} ({result.greatest_corner})",
            _figure(result.margin),
        )
        lines.append("| " + " | ".join(cells) + " |")
    return lines
