import importlib.util
from pathlib import Path

import numpy as np
import pytest

from icepole import cli
from icepole.tables import TableError, Tables

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("tables_cases", ROOT / "tests" / "cases" / "tables" / "write.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

NFET = cases.NFET
PFET = cases.PFET

# 1/l of 1.5, halfway between the lengths 0.5 and 1 um
BETWEEN = 2 / 3


@pytest.fixture
def tables(tmp_path):
    return Tables(cases.write(tmp_path))


def test_point_between_grid_points_is_the_hand_value(tables):
    values = tables.point(NFET, "tt", 27.0, BETWEEN, 1.0, 0.875)
    assert values["id_w"] == pytest.approx(1e-4 * 0.5 ** 2 * (1 + 0.0875) * 1.5, rel=1e-6)
    assert values["gm_id"] == pytest.approx(4.0, rel=1e-6)
    assert values["gm_gds"] == pytest.approx(27.5, rel=1e-6)
    assert values["isub_id"] == pytest.approx(0.00875, rel=1e-6)
    assert values["gsub_gds"] == pytest.approx(0.0875, rel=1e-6)

    values = tables.point(NFET, "tt", 27, BETWEEN, 1.25, 0.875, vsb=0.375)
    assert values["vth"] == pytest.approx(0.575, rel=1e-6)
    assert values["vdsat"] == pytest.approx(0.05 + 0.5 * (1.25 - 0.575), rel=1e-6)
    assert values["ft"] == pytest.approx(2e8 * 2.25 * 1.5, rel=1e-6)


def test_gm_id_lookups_are_the_hand_values(tables):
    # gm/id 4.5 lies halfway between the grid points 0.9 V (5) and 1 V (4)
    assert tables.vgs_at(NFET, "tt", 27, BETWEEN, 4.5, 1.65) == pytest.approx(0.95, rel=1e-6)
    # ID/W is interpolated in its logarithm along vgs, so it is the geometric mean of its neighbours
    assert tables.id_w_at(NFET, "tt", 27, BETWEEN, 4.5, 1.65) == pytest.approx(
        1e-4 * 0.4 * 0.5 * 1.165 * 1.5, rel=1e-6)
    values = tables.at_gm_id(NFET, "tt", 27, BETWEEN, 4.5, 1.65)
    assert (values["vgs"], values["gm_id"]) == pytest.approx((0.95, 4.5), rel=1e-6)

    # the flat top at 10 is solved at its strong end
    assert tables.vgs_at(NFET, "tt", 27, 1.0, 10.0, 1.65) == pytest.approx(0.7, rel=1e-6)


def test_gm_id_past_a_dip_is_solved_at_the_highest_vgs(tmp_path):
    cases.write(tmp_path)
    arrays = cases.table(NFET, "tt", 27)
    arrays["gm_id"][:, :, 0, 8] = 4.5
    cases.save(tmp_path, NFET, "tt_27C.npz", arrays)

    # 10 at 0.7 V, 4.5 at 0.8 V, 5 at 0.9 V and 4 at 1 V cross 4.75 three times
    assert Tables(tmp_path).vgs_at(NFET, "tt", 27, 1.0, 4.75, 1.65) == pytest.approx(0.925, rel=1e-6)


def test_startup_device_is_the_hand_value(tables):
    # 0.42/20 um by the synthetic law at vgs 1.0 V, threshold 0.5 V and vds 1.65 V
    current, size = tables.startup(NFET, "tt", 27, 1.0, 1.65)
    assert size == (0.42, 20.0)
    assert current == pytest.approx(1e-4 * 1.165 / 20 * 0.5 ** 2 * 0.42, rel=1e-6)

    # between vgs points the current is the geometric mean, between vds points it is too
    between, _ = tables.startup(NFET, "tt", 27, 1.05, 1.65)
    assert between == pytest.approx(1e-4 * 1.165 / 20 * 0.5 * 0.6 * 0.42, rel=1e-6)
    middle, _ = tables.startup(NFET, "tt", 27, 1.0, 0.875)
    assert middle == pytest.approx(1e-4 * (1.01 * 1.165) ** 0.5 / 20 * 0.5 ** 2 * 0.42, rel=1e-6)


def test_noise_junction_and_mismatch_are_the_hand_values(tables):
    noise = tables.noise(NFET, "tt", 27, BETWEEN, 6.0)
    assert noise == pytest.approx({"gamma": 0.6 + 0.3 + 0.3, "flicker_k": 1e-9 * 1.6 * 1.5, "flicker_af": 0.9})
    assert tables.junction(PFET, "ss", -40, 1.25) == pytest.approx((1e-15 * 0.875, 1e-16 * 0.9375))
    assert tables.mismatch(NFET, BETWEEN) == pytest.approx(157.5 ** 0.5 * 1e-3)
    assert [tables.mismatch(PFET, length) for length in (0.5, 3.0, 8.0)] == pytest.approx([157.5 ** 0.5 * 1e-3] * 3)


def test_finger_is_the_unit_of_each_kind(tables):
    assert (tables.finger(NFET), tables.finger(PFET)) == (4.0, 5.0)


def test_a_unit_finger_that_differs_between_corners_is_refused(tmp_path):
    cases.write(tmp_path)
    arrays = cases.table(PFET, "ss", 125)
    arrays["width"] = np.array(8.0)
    cases.save(tmp_path, PFET, "ss_125C.npz", arrays)
    tables = Tables(tmp_path)
    assert tables.finger(NFET) == 4.0
    with pytest.raises(TableError, match=f"{PFET}: the tables disagree on the unit finger, 4 um at ss 125 C, "
                                         f"5 um at tt -40 C"):
        tables.finger(PFET)


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda arrays: arrays.pop("fingers"), "ff_27C.npz: no array fingers", id="no fingers"),
    pytest.param(lambda arrays: arrays.update(width=np.array(np.nan)), "ff_27C.npz: width holds 1 values that are "
                 "not finite", id="nan"),
    pytest.param(lambda arrays: arrays.update(fingers=np.array(2.5)), "width 8 um in 2.5 fingers is not a device",
                 id="half a finger"),
    pytest.param(lambda arrays: arrays.update(kind=np.array(PFET)), f"ff_27C.npz: holds {PFET}, not {NFET}",
                 id="other kind"),
])
def test_a_spoiled_unit_finger_is_refused(tmp_path, edit, message):
    cases.write(tmp_path)
    arrays = cases.table(NFET, "ff", 27)
    edit(arrays)
    cases.save(tmp_path, NFET, "ff_27C.npz", arrays)
    with pytest.raises(TableError, match=message):
        Tables(tmp_path).finger(NFET)


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda arrays: arrays.pop("pooled_avt"), "mismatch.npz: no array pooled_avt", id="no pooled"),
    pytest.param(lambda arrays: arrays.update(pooled_avt=np.array(np.nan)),
                 "mismatch.npz: pooled_avt holds 1 values that are not finite", id="nan"),
    pytest.param(lambda arrays: arrays.update(pooled_avt=np.array(0.0)), "pooled_avt 0 V um is not positive",
                 id="zero"),
])
def test_a_spoiled_mismatch_file_is_refused(tmp_path, edit, message):
    cases.write(tmp_path)
    arrays = cases.mismatch(NFET)
    edit(arrays)
    cases.save(tmp_path, NFET, "mismatch.npz", arrays)
    with pytest.raises(TableError, match=message):
        Tables(tmp_path).mismatch(NFET, 1.0)


def test_tables_load_lazily_and_once(tmp_path):
    cases.write(tmp_path)
    (tmp_path / PFET / "tt_27C.npz").unlink()
    tables = Tables(tmp_path)
    first = tables.point(NFET, "tt", 27, 1.0, 1.0, 1.65)
    (tmp_path / NFET / "tt_27C.npz").unlink()
    assert tables.point(NFET, "tt", 27, 1.0, 1.0, 1.65) == first
    with pytest.raises(TableError, match=f"{PFET}/tt_27C.npz: no such table file"):
        tables.point(PFET, "tt", 27, 1.0, 1.0, 1.65)


def rewrite(edit):
    def spoil(root):
        arrays = cases.table(NFET, "tt", 27)
        edit(arrays)
        cases.save(root, NFET, "tt_27C.npz", arrays)
    return spoil


def cut(keep):
    def spoil(root):
        path = root / NFET / "tt_27C.npz"
        data = path.read_bytes()
        path.write_bytes(data[:keep(len(data))])
    return spoil


def unlink(name):
    return lambda root: (root / name).unlink()


def poke(name, index, value):
    def edit(arrays):
        arrays[name][index] = value
    return edit


SPOILED = [
    pytest.param(unlink("manifest.json"), "manifest.json: no manifest", id="no manifest"),
    pytest.param(unlink(f"{NFET}/tt_27C.npz"), "tt_27C.npz: no such table file", id="no table"),
    pytest.param(cut(lambda size: size // 2), "tt_27C.npz: unreadable", id="cut in half"),
    pytest.param(cut(lambda size: size - 10), "tt_27C.npz: unreadable", id="cut at the end"),
    pytest.param(lambda root: (root / NFET / "tt_27C.npz").write_text("not a table"), "tt_27C.npz: unreadable",
                 id="garbage"),
    pytest.param(rewrite(lambda arrays: arrays.pop("vth")), "tt_27C.npz: no array vth", id="no vth"),
    pytest.param(rewrite(poke("gm_id", (1, 0, 0, 5), np.nan)),
                 "tt_27C.npz: gm_id holds 1 values that are not finite", id="nan"),
    pytest.param(rewrite(poke("gamma", (2, 3), np.inf)),
                 "tt_27C.npz: gamma holds 1 values that are not finite", id="infinity"),
    pytest.param(rewrite(lambda arrays: arrays.update(cgd_w=arrays["cgd_w"][..., :-1])),
                 r"tt_27C.npz: cgd_w has shape \(4, 3, 3, 33\), not \(4, 3, 3, 34\)", id="short cube"),
    pytest.param(rewrite(lambda arrays: arrays.pop("startup_id")), "tt_27C.npz: no array startup_id",
                 id="no start-up device"),
    pytest.param(rewrite(lambda arrays: arrays.update(startup_id=arrays["startup_id"][:, :, :-1])),
                 r"tt_27C.npz: startup_id has shape \(3, 3, 33\), not \(3, 3, 34\)", id="short start-up"),
    pytest.param(rewrite(lambda arrays: arrays.pop("gsub_gds")), "tt_27C.npz: no array gsub_gds", id="no isub slope"),
    pytest.param(rewrite(lambda arrays: arrays.update(fingers=np.array(0))), "width 8 um in 0 fingers is not a device",
                 id="no fingers"),
]


@pytest.mark.parametrize("spoil, message", SPOILED)
def test_spoiled_tables_are_refused(tmp_path, spoil, message):
    cases.write(tmp_path)
    spoil(tmp_path)
    with pytest.raises(TableError, match=message):
        Tables(tmp_path).point(NFET, "tt", 27, 1.0, 1.0, 1.65)


def outside(call, message, name):
    return pytest.param(call, message, id=name)


OUTSIDE = [
    outside(lambda t: t.point(NFET, "tt", 27, 0.4999, 1.0, 1.65), "l 0.4999 um is outside the table, 0.5 to 8 um",
            "l low"),
    outside(lambda t: t.point(NFET, "tt", 27, 8.0001, 1.0, 1.65), "l 8.0001 um is outside the table, 0.5 to 8 um",
            "l high"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, -0.0001, 1.65), "vgs -0.0001 V is outside the table, 0 to 3.3 V",
            "vgs low"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, 3.3001, 1.65), "vgs 3.3001 V is outside the table, 0 to 3.3 V",
            "vgs high"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, 1.0, 0.0999), "vds 0.0999 V is outside the table, 0.1 to 3.3 V",
            "vds low"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, 1.0, 3.3001), "vds 3.3001 V is outside the table, 0.1 to 3.3 V",
            "vds high"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, 1.0, 1.65, -0.0001),
            "vsb -0.0001 V is outside the table, 0 to 1.5 V", "vsb low"),
    outside(lambda t: t.point(NFET, "tt", 27, 1.0, 1.0, 1.65, 1.5001),
            "vsb 1.5001 V is outside the table, 0 to 1.5 V", "vsb high"),
    outside(lambda t: t.point("nokit", "tt", 27, 1.0, 1.0, 1.65),
            f"unknown kind 'nokit', not one of {NFET}, {PFET}", "kind"),
    outside(lambda t: t.point(NFET, "xx", 27, 1.0, 1.0, 1.65), "unknown corner 'xx', not one of tt, ss, ff, sf, fs",
            "corner"),
    outside(lambda t: t.point(NFET, "tt", 26, 1.0, 1.0, 1.65), "no table at 26 C, only at -40, 27, 125 C",
            "temperature"),
    outside(lambda t: t.vgs_at(NFET, "tt", 27, BETWEEN, 10.01, 1.65, vsb=0.375),
            "gm/id 10.01 1/V is above the greatest, 10 1/V", "gm/id above the peak"),
    outside(lambda t: t.vgs_at(NFET, "tt", 27, 1.0, 0.7, 1.65), "gm/id 0.7 1/V is below the least, 0.7143 1/V",
            "gm/id below the least"),
    outside(lambda t: t.noise(NFET, "tt", 27, 1.0, 9.0001),
            "gm/id 9.0001 1/V is outside the noise points, 1 to 9 1/V", "noise gm/id"),
    outside(lambda t: t.junction(NFET, "tt", 27, 3.3001), "vr 3.3001 V is outside the table, 0 to 3.3 V",
            "junction"),
    outside(lambda t: t.mismatch(PFET, 0.4999), "l 0.4999 um is outside the table, 0.5 to 8 um", "mismatch"),
    outside(lambda t: t.startup(PFET, "tt", 27, 3.3001, 1.65), "vgs 3.3001 V is outside the table, 0 to 3.3 V",
            "start-up vgs"),
    outside(lambda t: t.startup(PFET, "tt", 27, 3.3, 0.0999), "vds 0.0999 V is outside the table, 0.1 to 3.3 V",
            "start-up vds"),
]


@pytest.mark.parametrize("call, message", OUTSIDE)
def test_lookups_outside_the_tables_are_refused(tables, call, message):
    with pytest.raises(TableError) as error:
        call(tables)
    assert message in str(error.value)


@pytest.mark.parametrize("threshold, greatest, least", [
    ({"tt": 0.6, "ss": 0.5}, ("tt", 27, 0.6), ("ss", 125, 0.402)),
    ({"tt": 0.5, "ss": 0.6}, ("ss", 27, 0.6), ("tt", 125, 0.402)),
    ({"tt": 0.5, "ss": 0.5}, ("tt", 27, 0.5), ("tt", 125, 0.402)),
])
def test_extreme_picks_the_corner_and_temperature(tmp_path, threshold, greatest, least):
    tables = Tables(cases.write(tmp_path, corners=("tt", "ss"), temps=(27, 125), threshold=threshold))
    found = [tables.extreme("vth", NFET, 1.0, 1.0, 1.65, pick=pick) for pick in ("max", "min")]
    assert [(corner, temp) for corner, temp, _ in found] == [greatest[:2], least[:2]]
    assert [value for _, _, value in found] == pytest.approx([greatest[2], least[2]], rel=1e-6)


def lookup(root, capsys, vgs):
    status = cli.main(["lookup", NFET, "--corner", "tt", "--temp", "27", "--l", "1", "--vgs", vgs, "--vds", "3.3",
                       "--tables", str(root)])
    printed = capsys.readouterr()
    return status, printed.out.splitlines(), printed.err


def test_lookup_prints_four_figures(tmp_path, capsys):
    cases.write(tmp_path)
    assert lookup(tmp_path, capsys, "1") == (0, [
        "ID/W    33.25 uA/um",
        "gm/ID   4 1/V",
        "gm/gds  76",
        "fT      400 MHz",
    ], "")


def test_lookup_outside_the_grid_fails(tmp_path, capsys):
    cases.write(tmp_path)
    assert lookup(tmp_path, capsys, "3.4") == (
        1, [], f"lookup: {NFET} tt 27 C: vgs 3.4 V is outside the table, 0 to 3.3 V\n")
