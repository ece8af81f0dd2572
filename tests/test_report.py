import math

import pytest

from icepole.report import CORNERS, ReportError, table, worst


@pytest.mark.parametrize("values", [{"ss_cold": 58.0, "ff_hot": 63.0}, {"ff_hot": 63.0, "ss_cold": 58.0}])
def test_min_row_worst_follows_the_value(values):
    result = worst("gain", values, minimum=60)
    assert (result.worst, result.corner, result.side) == (58.0, "ss_cold", "min")
    assert (result.least_corner, result.greatest, result.greatest_corner) == ("ss_cold", 63.0, "ff_hot")
    assert result.margin == pytest.approx(-2.0)
    assert result.met is False


@pytest.mark.parametrize("values", [{"ss_hot": 900.0, "ff_cold": 400.0}, {"ff_cold": 400.0, "ss_hot": 900.0}])
def test_max_row_worst_follows_the_value(values):
    result = worst("settle", values, maximum=1000)
    assert (result.worst, result.corner, result.side) == (900.0, "ss_hot", "max")
    assert (result.least, result.least_corner) == (400.0, "ff_cold")
    assert result.margin == pytest.approx(100.0)
    assert result.met is True


def test_min_row_just_under_its_min_is_unmet():
    assert worst("gain_margin", {"tt": 12.0, "ss_cold": 10 - 1e-9}, minimum=10).met is False
    assert worst("gain_margin", {"tt": 12.0, "ss_cold": 10.0}, minimum=10).met is True


def test_max_row_just_over_its_max_is_unmet():
    assert worst("startup", {"tt": 5.0, "ss_cold": 20 + 1e-9}, maximum=20).met is False
    assert worst("startup", {"tt": 5.0, "ss_cold": 20.0}, maximum=20).met is True


def test_both_bounds_report_the_tighter_side():
    low = worst("startup_current", {"ss_cold": 0.92, "ff_hot": 1.05}, minimum=0.9, maximum=1.1)
    assert (low.side, low.worst, low.corner) == ("min", 0.92, "ss_cold")
    assert low.margin == pytest.approx(0.02)

    high = worst("startup_current", {"ss_cold": 0.95, "ff_hot": 1.09}, minimum=0.9, maximum=1.1)
    assert (high.side, high.worst, high.corner) == ("max", 1.09, "ff_hot")
    assert high.margin == pytest.approx(0.01)


def test_tie_goes_to_the_first_corner():
    values = {"ff_hot": 3.0, "ss_cold": 3.0, "tt": 4.0}
    assert worst("swing", values, minimum=1).corner == "ff_hot"
    assert worst("swing", values, minimum=1, corners=CORNERS[:1] + ("ss_cold", "ff_hot")).corner == "ss_cold"


def test_nine_corners_must_all_be_there():
    values = {corner: 1.0 for corner in CORNERS if corner != "sf_hot"}
    with pytest.raises(ReportError, match="phase_margin: no value at corner sf_hot"):
        worst("phase_margin", values, minimum=60, corners=CORNERS)
    with pytest.raises(ReportError, match="phase_margin: corner mc is not one of"):
        worst("phase_margin", {"tt": 1.0, "mc": 2.0}, minimum=60, corners=("tt",))


@pytest.mark.parametrize("value", [math.nan, math.inf, "61", None])
def test_garbled_value_is_an_error(value):
    with pytest.raises(ReportError, match="phase_margin: value at ss_hot"):
        worst("phase_margin", {"tt": 65.0, "ss_hot": value}, minimum=60)


def test_empty_set_and_crossed_limits_are_errors():
    with pytest.raises(ReportError, match="offset: no values"):
        worst("offset", {}, maximum=5)
    with pytest.raises(ReportError, match="offset: min 5 is above max 1"):
        worst("offset", {"tt": 2.0}, minimum=5, maximum=1)


def test_row_without_limit_gives_only_its_span():
    result = worst("noise", {"tt": 12.0, "ss_hot": 15.0, "ff_cold": 10.0})
    assert (result.least, result.least_corner, result.greatest, result.greatest_corner) == (10.0, "ff_cold", 15.0, "ss_hot")
    assert (result.worst, result.corner, result.margin, result.side, result.met) == (None, None, None, None, None)


def test_table_lines():
    rows = [worst("gain_margin", {"tt": 12.5, "ss_cold": 10.25}, minimum=10), worst("noise", {"tt": 1.23456e-9})]
    assert table(rows, units={"gain_margin": "dB"}) == [
        "| row | unit | limit | worst | corner | least | greatest | margin |",
        "|---|---|---|---|---|---|---|---|",
        "| gain_margin | dB | min 10.00 | 10.25 | ss_cold | 10.25 (ss_cold) | 12.50 (tt) | 0.2500 |",
        "| noise |  | none | - | - | 1.235e-09 (tt) | 1.235e-09 (tt) | - |",
    ]
