import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icepole.checks import guard

ROOT = Path(__file__).resolve().parents[1]
PAIR = ROOT / "build" / "gds" / "pair.gds"

spec = importlib.util.spec_from_file_location("guard_cases", ROOT / "tests" / "cases" / "guard" / "write.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(capsys, *paths):
    status = guard.main([str(path) for path in paths])
    return status, capsys.readouterr().out.splitlines()


@pytest.fixture(scope="module")
def pair():
    built = subprocess.run(["make", "build/gds/pair.gds"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert PAIR.exists()
    return PAIR


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_closed_ring_of_the_right_type_passes(tmp_path, capsys, kind):
    gds = cases.guarded(tmp_path / "ring.gds", kind)
    assert run(capsys, gds) == (0, ["guard: PASS ring: 1 devices, 1 rings"])


@pytest.mark.parametrize("gap", [0.001, 0.27])
def test_gap_in_the_ring_fails_as_open(tmp_path, capsys, gap):
    gds = cases.guarded(tmp_path / "ring.gds", gap=gap)
    assert run(capsys, gds) == (1, [
        "guard: FAIL ring: pfet at (0.000, 0.000) um is inside an open n+ ring",
        "guard: FAIL ring: 1 devices, 0 rings, 1 findings",
    ])


@pytest.mark.parametrize("kind, tap, says", [
    ("pfet", "p+", "pfet at (0.000, 0.000) um is inside a p+ ring, not an n+ ring"),
    ("nfet", "n+", "nfet at (0.000, 0.000) um is inside an n+ ring, not a p+ ring"),
])
def test_ring_of_the_wrong_type_fails(tmp_path, capsys, kind, tap, says):
    gds = cases.guarded(tmp_path / "ring.gds", kind, tap)
    assert run(capsys, gds) == (1, [f"guard: FAIL ring: {says}", "guard: FAIL ring: 1 devices, 1 rings, 1 findings"])


@pytest.mark.parametrize("y", [2.005, 4.5])
def test_device_past_the_inner_edge_fails(tmp_path, capsys, y):
    gds = cases.guarded(tmp_path / "ring.gds", places=[(0.0, y)])
    assert run(capsys, gds) == (1, [
        f"guard: FAIL ring: pfet at (0.000, {y:.3f}) um is not inside a closed n+ ring",
        "guard: FAIL ring: 1 devices, 1 rings, 1 findings",
    ])


def test_device_just_inside_passes(tmp_path, capsys):
    gds = cases.guarded(tmp_path / "ring.gds", places=[(0.0, 1.995)])
    assert run(capsys, gds) == (0, ["guard: PASS ring: 1 devices, 1 rings"])


@pytest.mark.parametrize("label, mcon", [(None, True), ("detached", True), ("met1", False)])
def test_ring_without_a_labelled_net_fails(tmp_path, capsys, label, mcon):
    gds = cases.guarded(tmp_path / "ring.gds", label=label, mcon=mcon)
    assert run(capsys, gds) == (1, [
        "guard: FAIL ring: n+ ring at (-3.000, -3.000) um is not connected to a labelled port",
        "guard: FAIL ring: 1 devices, 1 rings, 1 findings",
    ])


@pytest.mark.parametrize("label", ["li1", "met1", "met3"])
def test_ring_reaching_a_label_passes(tmp_path, capsys, label):
    gds = cases.guarded(tmp_path / "ring.gds", label=label)
    assert run(capsys, gds) == (0, ["guard: PASS ring: 1 devices, 1 rings"])


@pytest.mark.parametrize("places", [[(0.0, 0.0), (4.5, 0.0)], [(4.5, 0.0), (0.0, 0.0)]])
def test_only_the_bad_device_is_reported(tmp_path, capsys, places):
    gds = cases.guarded(tmp_path / "ring.gds", places=places)
    assert run(capsys, gds) == (1, [
        "guard: FAIL ring: pfet at (4.500, 0.000) um is not inside a closed n+ ring",
        "guard: FAIL ring: 2 devices, 1 rings, 1 findings",
    ])


def test_cell_without_devices_or_rings_passes(tmp_path, capsys):
    gds = cases.bare(tmp_path / "empty.gds", ["empty"])
    assert run(capsys, gds) == (0, ["guard: PASS empty: 0 devices, 0 rings"])


def test_missing_file_is_an_error(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    assert run(capsys, gds) == (2, [f"guard: ERROR {gds}: no such file"])


def test_random_bytes_are_an_error(tmp_path, capsys):
    gds = tmp_path / "noise.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    status, lines = run(capsys, gds)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith(f"guard: ERROR {gds}: cannot read layout: ")


@pytest.mark.parametrize("source", ["ring", "pair"])
def test_gds_cut_in_half_is_an_error(tmp_path, capsys, request, source):
    whole = request.getfixturevalue("pair") if source == "pair" else cases.guarded(tmp_path / "whole.gds")
    data = whole.read_bytes()
    gds = tmp_path / "half.gds"
    gds.write_bytes(data[:len(data) // 2])
    status, lines = run(capsys, gds)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith(f"guard: ERROR {gds}: cannot read layout: ")


@pytest.mark.parametrize("names, says", [([], "no top cell"), (["a", "b"], "2 top cells (a, b), expected one")])
def test_top_cell_count_other_than_one_is_an_error(tmp_path, capsys, names, says):
    gds = cases.bare(tmp_path / "cells.gds", names)
    assert run(capsys, gds) == (2, [f"guard: ERROR {gds}: {says}"])


def test_exception_in_the_check_is_an_error(tmp_path, capsys, monkeypatch):
    def broken(layers):
        raise ValueError("no gates")

    monkeypatch.setattr(guard, "find_devices", broken)
    gds = cases.guarded(tmp_path / "ring.gds")
    assert run(capsys, gds) == (2, [f"guard: ERROR {gds}: check failed: ValueError: no gates"])


def test_error_outranks_fail(tmp_path, capsys):
    bad = cases.guarded(tmp_path / "ring.gds", gap=0.27)
    missing = tmp_path / "absent.gds"
    status, lines = run(capsys, bad, missing)
    assert status == 2
    assert lines[-1] == f"guard: ERROR {missing}: no such file"
    assert "guard: FAIL ring: 1 devices, 0 rings, 1 findings" in lines


def test_pair_layout_passes(pair):
    checked = subprocess.run([sys.executable, "-m", "icepole.checks.guard", str(pair)],
                             cwd=ROOT, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert re.fullmatch(r"guard: PASS pair: [1-9]\d* devices, 2 rings\n", checked.stdout)
