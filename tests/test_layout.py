import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def build(cell, case, tmp_path):
    out = tmp_path / f"{cell}.gds"
    env = dict(os.environ, GDS_OUT=str(out), ICEPOLE_LAYOUT_PARAMS=str(CASES / case))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout" / f"{cell}.tcl")],
        cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
    )
    return out, run.stdout + run.stderr


def region(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"layer {layer}/{datatype} missing"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def gates(path):
    layout = db.Layout()
    layout.read(str(path))
    poly = region(layout, 66, 20)
    diff = region(layout, 65, 20)
    dbu = layout.dbu
    return [(round(g.bbox().width() * dbu, 3), round(g.bbox().height() * dbu, 3)) for g in (poly & diff).each()]


def test_pair_follows_its_parameters(tmp_path):
    out, log = build("pair", "pair_small", tmp_path)
    assert out.exists(), log
    assert "drc pair: 0" in log
    found = gates(out)

    # 4 units of 2 fingers and 2 dummies at each end, in 2 rows and 2 dummy rows
    assert len(found) == 4 * 12
    assert set(found) == {(1.0, 10.0)}


def test_ccomp_follows_its_parameters(tmp_path):
    out, log = build("ccomp", "ccomp_small", tmp_path)
    assert out.exists(), log
    layout = db.Layout()
    layout.read(str(out))
    plates = [p.bbox() for p in region(layout, 89, 44).each()]
    sizes = sorted((round(b.width() * layout.dbu, 3), round(b.height() * layout.dbu, 3)) for b in plates)
    assert sizes == [(10.0, 12.0), (10.0, 12.0)]


@pytest.mark.parametrize(
    "cell, case, says",
    [
        ("pair", "pair_odd_rows", "rows must be even"),
        ("pair", "pair_uneven", "not a whole number"),
        ("rbias", "rbias_width", "res_xhigh_po comes in widths"),
    ],
)
def test_bad_parameters_write_nothing(tmp_path, cell, case, says):
    out, log = build(cell, case, tmp_path)
    assert not out.exists()
    assert says in log


def test_missing_parameter_file_writes_nothing(tmp_path):
    out, log = build("ccomp", "pair_small", tmp_path)
    assert not out.exists()
    assert "couldn't open" in log
