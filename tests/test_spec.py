import dataclasses
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from icepole import spec
from icepole.passives import Passives
from icepole.spec import SpecError
from icepole.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "opamp.limits.toml"
CASES = ROOT / "tests" / "cases" / "specs"
TABLES = Path(os.environ.get("ICEPOLE_TABLES", ROOT / "build" / "tables"))

DEVICES = SimpleNamespace(corners=("tt", "ss", "ff", "sf", "fs"), temperatures=(-40, 27, 125))
PASSIVES = SimpleNamespace(corners=("typ", "high", "low"))

FAULTS = {
    "garbled": "not TOML",
    "no_kit": "no kit",
    "no_corner": "no corner",
    "no_row": "no spec row",
    "unknown_key": "spec row 'slew_rate': unknown key strech",
    "corner_no_name": "corner 2: no name",
    "corner_no_process": "corner 'ss_cold': no process",
    "corner_no_temp": "corner 'ss_cold': no temp",
    "corner_no_vdd": "corner 'ss_cold': no vdd",
    "corner_no_cload": "corner 'ss_cold': no cload",
    "corner_no_vcm": "corner 'ss_cold': no vcm",
    "corner_no_params": "corner 'ss_cold': no cload",
    "temp_not_number": "corner 'ss_cold': temp 'cold' is not a number",
    "cload_not_number": "corner 'ss_cold': cload True is not a number",
    "duplicate_corner": "corner 'tt' is given twice",
    "unknown_res": "corner 'ss_cold': res 'slow' is not one of typ, high, low",
    "unknown_cap": "corner 'ss_cold': cap 'nominal' is not one of typ, high, low",
    "row_no_name": "spec row 2: no name",
    "no_figure": "spec row 'input_noise': no figure",
    "figure_without_dot": "spec row 'input_noise': figure 'vn_100k_nv' is not bench.figure",
    "no_limit": "spec row 'input_noise': neither min nor max",
    "min_not_number": "spec row 'input_noise': min '5' is not a number",
    "min_above_max": "spec row 'input_noise': min 25.000001 is above max 25",
    "no_unit": "spec row 'input_noise': no unit",
    "empty_unit": "spec row 'input_noise': no unit",
    "duplicate_row": "spec row 'dc_gain' is given twice",
    "row_unknown_corner": "spec row 'offset_sigma': corner 'ss_cold' is not in the file",
    "samples_not_count": "spec row 'offset_sigma': samples 0 is not a count",
}


def fault(path):
    with pytest.raises(SpecError) as caught:
        spec.read(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_locked_specification_reads():
    locked = spec.read(LOCKED)
    assert locked.path == str(LOCKED)
    assert (locked.kind, locked.kit) == ("analog", "sky130")
    assert len(locked.corners) == 9 and len(locked.rows) == 10
    assert [corner.name for corner in locked.corners][:3] == ["tt", "ss_cold", "ss_hot"]
    assert [row.name for row in locked.rows][-1] == "area"

    offset = locked.rows[5]
    assert (offset.name, offset.samples, offset.statistic, offset.maximum, offset.minimum) == (
        "offset_sigma", 40, "sigma", 1.5, None)
    assert len(offset.corners) == 9

    slew = locked.rows[6]
    assert (slew.name, slew.stretch, slew.minimum, slew.unit) == ("slew_rate", True, 10.0, "V/us")
    noise = locked.rows[3]
    assert (noise.bench, noise.measure, noise.stretch, noise.samples) == ("noise", "vn_100k_nv", False, None)
    assert noise.corners == tuple(corner.name for corner in locked.corners)
    assert locked.rows[-1].bench == "$top"

    assert (locked.corner("ff_hot").res, locked.corner("ff_hot").cap) == ("low", "low")
    assert (locked.corner("sf_cold").res, locked.corner("sf_cold").cap) == ("typ", "typ")
    cold = locked.corner("ss_cold")
    assert (cold.process, cold.temp, cold.vdd, cold.cload, cold.vcm) == ("ss", -40.0, 3.3, 5e-12, 1.65)
    assert isinstance(cold.temp, float)
    with pytest.raises(SpecError, match="no corner 'ss_warm'"):
        locked.corner("ss_warm")


@pytest.mark.parametrize("name", FAULTS)
def test_fault_names_file_and_place(name):
    path = CASES / f"{name}.toml"
    message = fault(path)
    assert message.startswith(f"{path}: ")
    assert FAULTS[name] in message


def test_min_equal_to_max_reads():
    row = spec.read(CASES / "min_equal_max.toml").rows[1]
    assert (row.minimum, row.maximum) == (25.0, 25.0)


def test_missing_file_and_folder_fail(tmp_path):
    assert fault(tmp_path / "absent.toml") == f"{tmp_path / 'absent.toml'}: no such file"
    assert fault(tmp_path).startswith(f"{tmp_path}: unreadable")


def test_variants_change_only_their_own_figure():
    locked = spec.read(LOCKED)
    heavy = spec.read(CASES / "heavy_load.toml")
    assert heavy.rows == locked.rows
    assert [corner.cload for corner in heavy.corners] == [10e-12] * 9
    assert heavy.corners == tuple(
        dataclasses.replace(corner, cload=10e-12, params={**corner.params, "cload": 10e-12})
        for corner in locked.corners)

    quiet = spec.read(CASES / "low_noise.toml")
    assert quiet.corners == locked.corners
    assert quiet.rows[3].name == "input_noise" and quiet.rows[3].maximum == 18.0
    assert quiet.rows[:3] + quiet.rows[4:] == locked.rows[:3] + locked.rows[4:]
    assert quiet.rows[3] == dataclasses.replace(locked.rows[3], maximum=18.0)


def test_coverage_of_the_locked_specification_and_variants():
    for path in (LOCKED, CASES / "heavy_load.toml", CASES / "low_noise.toml", CASES / "min_equal_max.toml"):
        spec.check_coverage(spec.read(path), DEVICES, PASSIVES)


@pytest.mark.parametrize("name, message", [
    ("unknown_corner_temp", "corner 'tt_warm': no device tables at 85 C, only at -40, 27, 125 C"),
    ("unknown_process", "corner 'nokit_cold': no device tables for process 'nokit'"),
])
def test_coverage_fault_names_the_corner(name, message):
    path = CASES / f"{name}.toml"
    specification = spec.read(path)
    with pytest.raises(SpecError) as caught:
        spec.check_coverage(specification, DEVICES, PASSIVES)
    assert str(caught.value).startswith(f"{path}: ") and message in str(caught.value)


@pytest.mark.parametrize("temp", [26.999, 27.001, -40.5, 125.001])
def test_temperature_just_off_the_grid_fails(temp):
    locked = spec.read(LOCKED)
    shifted = dataclasses.replace(locked, corners=(dataclasses.replace(locked.corners[0], temp=temp),))
    with pytest.raises(SpecError, match=f"corner 'tt': no device tables at {temp:g} C"):
        spec.check_coverage(shifted, DEVICES, PASSIVES)


@pytest.mark.parametrize("missing, word", [("low", "res 'low'"), ("high", "res 'high'")])
def test_passive_corner_without_tables_fails(missing, word):
    passives = SimpleNamespace(corners=tuple(name for name in PASSIVES.corners if name != missing))
    corner = "ff_cold" if missing == "low" else "ss_cold"
    with pytest.raises(SpecError, match=f"corner '{corner}': {word} has no passive tables"):
        spec.check_coverage(spec.read(LOCKED), DEVICES, passives)


def test_cap_word_is_checked_on_its_own():
    locked = spec.read(LOCKED)
    shifted = dataclasses.replace(locked, corners=(dataclasses.replace(locked.corners[0], cap="low"),))
    with pytest.raises(SpecError, match="corner 'tt': cap 'low' has no passive tables"):
        spec.check_coverage(shifted, DEVICES, SimpleNamespace(corners=("typ", "high")))


def test_coverage_against_the_built_tables():
    tables, passives = Tables(TABLES), Passives(TABLES)
    for path in (LOCKED, CASES / "heavy_load.toml", CASES / "low_noise.toml"):
        spec.check_coverage(spec.read(path), tables, passives)
    with pytest.raises(SpecError, match="corner 'tt_warm'"):
        spec.check_coverage(spec.read(CASES / "unknown_corner_temp.toml"), tables, passives)
    with pytest.raises(SpecError, match="corner 'nokit_cold'"):
        spec.check_coverage(spec.read(CASES / "unknown_process.toml"), tables, passives)
