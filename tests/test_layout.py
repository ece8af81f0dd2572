import os
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def build(cell, case, tmp_path, sources=ROOT / "layout"):
    out = tmp_path / f"{cell}.gds"
    params = CASES / case if case else sources / "params"
    env = dict(os.environ, GDS_OUT=str(out), ICEPOLE_LAYOUT_PARAMS=str(params))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(sources / f"{cell}.tcl")],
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


# pfets by gate net and drain-source nets, from klayout's own extraction of the flat layout
def pair_devices(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype=20):
        return l2n.make_layer(layout.layer(number, datatype))

    nwell, diff, tap, poly = layer(64), layer(65), layer(65, 44), layer(66)
    stack = [layer(66, 44), layer(67), layer(67, 44), layer(68), layer(68, 44), layer(69), layer(69, 44), layer(70)]
    pdiff = diff & nwell
    gate = poly & pdiff
    sd = pdiff - gate
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": sd, "G": gate, "P": poly, "W": nwell})

    for region in [poly, sd, tap, nwell] + stack:
        l2n.connect(region)
    for region in (sd, tap, poly):
        l2n.connect(region, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(tap, nwell)
    for number, metal in ((67, stack[1]), (68, stack[3]), (69, stack[5]), (70, stack[7])):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(number, 5)))
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    groups = defaultdict(list)
    for device in netlist.circuit_by_name(top.name).each_device():
        nets = tuple(device.net_for_terminal(name).name for name in ("G", "D", "S", "B"))
        key = (nets[0], tuple(sorted(nets[1:3])), nets[3])
        groups[key].append((device.parameter("W"), device.parameter("L"), device.trans.disp))
    return groups


def centroid(fingers):
    total = sum(width for width, _, _ in fingers)
    return (sum(width * place.x for width, _, place in fingers) / total,
            sum(width * place.y for width, _, place in fingers) / total)


FIRST = ("inn", ("s", "x1"), "s")
SECOND = ("inp", ("s", "x2"), "s")
DUMMY = ("s", ("s", "s"), "s")


def parameters(path):
    lines = (line.split("#")[0].split() for line in path.read_text().splitlines())
    return {words[0]: float(words[1]) for words in lines if words}


def test_pair_at_its_parameters_is_a_common_centroid(tmp_path):
    size = parameters(ROOT / "layout" / "params" / "pair.tcl")
    out, log = build("pair", None, tmp_path)
    assert out.exists(), log
    groups = pair_devices(out)

    first, second = groups.pop(FIRST), groups.pop(SECOND)
    for fingers in (first, second):
        assert sum(width for width, _, _ in fingers) == pytest.approx(size["w"])
        assert {length for _, length, _ in fingers} == {size["l"]}
    assert groups and all(drain == source and gate in ("s", drain) for gate, (drain, source), _ in groups)
    assert centroid(first) == pytest.approx(centroid(second), abs=0.005)


# with an odd number of fingers a unit the end dummies of a row are shorted to its end drains
@pytest.mark.parametrize(
    "case, w, l, dummies",
    [
        ("pair_small", 80, 1, {DUMMY: 32}),
        ("pair_odd_units", 60, 1, {DUMMY: 28, ("x1", ("x1", "x1"), "s"): 2, ("x2", ("x2", "x2"), "s"): 2}),
    ],
)
def test_pair_is_a_common_centroid(tmp_path, case, w, l, dummies):
    out, log = build("pair", case, tmp_path)
    assert out.exists(), log
    groups = pair_devices(out)
    assert set(groups) == {FIRST, SECOND} | set(dummies)

    first, second = groups[FIRST], groups[SECOND]
    for fingers in (first, second):
        assert sum(width for width, _, _ in fingers) == pytest.approx(w)
        assert {length for _, length, _ in fingers} == {l}
    assert {key: len(groups[key]) for key in dummies} == dummies
    assert centroid(first) == pytest.approx(centroid(second), abs=0.005)


def test_broken_pattern_moves_the_centroids_apart(tmp_path):
    sources = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", sources)
    patch = CASES / "pair_not_centroid.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    out, log = build("pair", None, tmp_path, sources)
    assert out.exists(), log
    groups = pair_devices(out)
    first = centroid(groups[("inn", ("s", "x1"), "s")])
    second = centroid(groups[("inp", ("s", "x2"), "s")])
    assert abs(first[0] - second[0]) > 1.0


def test_pair_follows_its_parameters(tmp_path):
    out, log = build("pair", "pair_small", tmp_path)
    assert out.exists(), log
    assert "drc pair: 0" in log
    found = gates(out)

    # 4 units of 2 fingers and 2 dummies at each end, in 2 rows and 2 dummy rows
    assert len(found) == 4 * 12
    assert set(found) == {(1.0, 10.0)}


# each mim plate with its size, the height of its centre and the nets of its top and bottom plates
def plates(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype=20):
        return l2n.make_layer(layout.layer(number, datatype))

    m3, via3, m4, capm = layer(70), layer(70, 44), layer(71), layer(89, 44)
    through, onto = via3 - capm, via3 & capm
    for shapes in (m3, m4, capm, through, onto):
        l2n.connect(shapes)
    for lower, upper in ((m3, through), (through, m4), (capm, onto), (onto, m4)):
        l2n.connect(lower, upper)
    l2n.connect(m3, l2n.make_text_layer(layout.layer(70, 5)))
    l2n.connect(m4, l2n.make_text_layer(layout.layer(71, 5)))
    l2n.extract_netlist()

    found = []
    for plate in region(layout, 89, 44).each():
        box = plate.bbox().to_dtype(layout.dbu)
        centre = box.center()
        found.append((round(box.width(), 3), round(box.height(), 3), round(centre.y, 3),
                      l2n.probe_net(capm, centre).name, l2n.probe_net(m3, centre).name))
    return found


@pytest.mark.parametrize(
    "case, w, l, count, rows",
    [
        ("ccomp_small", 10, 12, 1, 1),
        ("ccomp_three", 10, 12, 3, 3),
        ("ccomp_five", 10, 12, 5, 3),
        ("ccomp_tall", 10, 30, 2, 1),
        ("ccomp_wide", 30, 10, 2, 2),
    ],
)
def test_ccomp_follows_its_parameters(tmp_path, case, w, l, count, rows):
    out, log = build("ccomp", case, tmp_path)
    assert out.exists(), log
    assert "drc ccomp: 0" in log
    found = plates(out)
    assert sorted((width, height) for width, height, *_ in found) == [(w, l)] * (2 * count)
    assert sorted((top, bottom) for *_, top, bottom in found) == [("out", "x2")] * count + [("out", "y2")] * count
    assert len({y for _, _, y, _, _ in found}) == rows


@pytest.mark.parametrize(
    "cell, case, says",
    [
        ("pair", "pair_odd_rows", "rows must be even"),
        ("pair", "pair_uneven", "not a whole number"),
        ("ccomp", "ccomp_no_units", "count must be a whole number of at least 1, got 0"),
        ("ccomp", "ccomp_half_unit", "count must be a whole number of at least 1, got 1.5"),
        ("ccomp", "ccomp_no_count", 'key "count" not known'),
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


# with the full drc style loaded before gds write, magic left urpm only in the gaps between strips,
# which turns every strip into a generic poly resistor
def test_every_resistor_strip_is_high_sheet_poly(tmp_path):
    out, log = build("rbias", None, tmp_path)
    assert out.exists(), log
    layout = db.Layout()
    layout.read(str(out))
    bodies = region(layout, 66, 13)
    assert bodies.count() == 3
    assert (bodies - region(layout, 79, 20)).is_empty()
