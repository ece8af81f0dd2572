import copy
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from icepole import crosscheck
from icepole.crosscheck import CrossCheckError

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")
WORKERS = 4
PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"

PAIRS = [
    pytest.param("M2", "tt", id="M2-tt"),
    pytest.param("M2", "ff_hot", id="M2-ff_hot"),
    pytest.param("M10", "tt", id="M10-tt"),
    pytest.param("M10", "ff_hot", id="M10-ff_hot"),
]


@pytest.fixture(scope="module")
def sizing():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING}: no sizing to cross-check; icepole size writes it, or ICEPOLE_SIZING names "
                    f"another", pytrace=False)
    return crosscheck.read(SIZING)


@pytest.fixture(scope="module")
def simulations(sizing, tmp_path_factory):
    pairs = [tuple(param.values) for param in PAIRS]
    folders = {pair: tmp_path_factory.mktemp("_".join(pair)) / "ngspice" for pair in pairs}

    def run(pair):
        started = time.monotonic()
        values = crosscheck.simulate(sizing, *pair, folders[pair])
        return values, time.monotonic() - started

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pair: pool.submit(run, pair) for pair in pairs}
    elapsed = time.monotonic() - started

    timing = [f"{device} {corner} {future.result()[1]:.1f} s" for (device, corner), future in futures.items()
              if future.exception() is None]
    print(f"\ncrosscheck: {len(pairs)} simulations on {WORKERS} workers in {elapsed:.1f} s ({', '.join(timing)})")
    return futures


def table(rows):
    return "\n".join(["figure  sizing  simulated  ratio"] + crosscheck.lines(rows))


# ngspice against the sizing

@pytest.mark.parametrize("device, corner", PAIRS)
def test_operating_point_matches_ngspice(sizing, simulations, device, corner):
    simulated, _ = simulations[(device, corner)].result()
    rows = crosscheck.compare(sizing, device, corner, simulated)
    print(f"\n{device} at {corner}\n{table(rows)}")
    assert crosscheck.verdict(rows), f"{device} at {corner}\n{table(rows)}"


def test_a_lookup_at_the_wrong_corner_fails(sizing, simulations, tmp_path):
    wrong = copy.deepcopy(sizing)
    wrong["corners"]["tt"]["devices"]["M2"] = copy.deepcopy(sizing["corners"]["ff_hot"]["devices"]["M2"])

    # against the tt simulation of the sizing's own bias, then at the bias of the copied record
    simulated, _ = simulations[("M2", "tt")].result()
    rows = crosscheck.compare(wrong, "M2", "tt", simulated)
    assert not crosscheck.verdict(rows), table(rows)
    rows = crosscheck.compare(wrong, "M2", "tt", crosscheck.simulate(wrong, "M2", "tt", tmp_path / "wrong"))
    assert not crosscheck.verdict(rows), table(rows)


def test_swapped_vgs_and_vds_fail(sizing, tmp_path):
    swapped = copy.deepcopy(sizing)
    record = swapped["corners"]["tt"]["devices"]["M2"]
    record["vgs"], record["vds"] = record["vds"], record["vgs"]

    # the sizing's current is usually not reached within the sweep, so the measurement itself fails
    try:
        simulated = crosscheck.simulate(swapped, "M2", "tt", tmp_path / "swapped")
    except CrossCheckError as error:
        assert "vgsmatch" in str(error), str(error)
        return
    rows = crosscheck.compare(swapped, "M2", "tt", simulated)
    assert not crosscheck.verdict(rows), table(rows)


# deck, log and comparison without ngspice

def small():
    return {
        "devices": {"M2": {"kind": PFET, "w": 300.0, "l": 2.0, "nf": 60},
                    "M5": {"kind": NFET, "w": 40.0, "l": 1.0, "nf": 8}},
        "corners": {"tt": {"process": "tt", "temp": 27, "devices": {
            "M2": {"id": 2e-05, "gm": 3e-04, "vgs": 1.05, "vds": 2.2, "vsb": 0.0},
            "M5": {"id": 4e-05, "gm": 5e-04, "vgs": 0.9, "vds": 0.4, "vsb": 0.6}}}},
    }


def test_deck_biases_each_kind_at_its_signs():
    sizing = small()
    text = crosscheck.deck(sizing["corners"]["tt"]["devices"]["M2"], sizing["devices"]["M2"], "tt", 27, "kit.lib")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:7] == ['.lib "kit.lib" tt', ".temp 27", "vg g 0 dc -1.05", "vd d 0 dc -2.2", "vb b 0 dc 0",
                          f"xl0 d g 0 b sky130_fd_pr__{PFET} w=300 l=2 nf=60"]
    assert "dc vg -0.75 -1.35 -0.001" in lines
    assert "meas dc vgsmatch when current=2.000000e-05" in lines

    text = crosscheck.deck(sizing["corners"]["tt"]["devices"]["M5"], sizing["devices"]["M5"], "ff", 125, "kit.lib")
    lines = text.splitlines()
    assert lines[1:7] == ['.lib "kit.lib" ff', ".temp 125", "vg g 0 dc 0.9", "vd d 0 dc 0.4", "vb b 0 dc -0.6",
                          f"xl0 d g 0 b sky130_fd_pr__{NFET} w=40 l=1 nf=8"]
    assert "dc vg 0.6 1.2 0.001" in lines


PRINTED = "crosscheck id 2.00012E-05\ncrosscheck gm 3.0002E-04\ncrosscheck vgs 1.05013\n"

LOGS = [
    pytest.param("", "no printed id", id="empty"),
    pytest.param("Note: Simulation executed from .control section\n", "no printed id", id="no values"),
    pytest.param(PRINTED.replace("crosscheck gm", "gm"), "no printed gm", id="no gm"),
    pytest.param(PRINTED.replace("1.05013", ""), "printed vgs '' is not a number", id="empty vgs"),
    pytest.param(PRINTED.replace("3.0002E-04", "3.0002E-04x"), "printed gm '3.0002E-04x' is not a number",
                 id="garbled gm"),
    pytest.param(PRINTED.replace("2.00012E-05", "0.00000E+00"), "printed id '0.00000E\\+00' is not a positive",
                 id="zero id"),
    pytest.param(PRINTED.replace("2.00012E-05", "nan"), "printed id 'nan' is not a positive", id="nan id"),
    pytest.param(PRINTED + "crosscheck vgs 1.2\n", "vgs printed twice", id="twice"),
]


@pytest.mark.parametrize("text, message", LOGS)
def test_a_log_without_its_values_is_refused(text, message):
    with pytest.raises(CrossCheckError, match=f"M2 at tt: {message}"):
        crosscheck.parse(text, "M2 at tt")


def test_printed_values_are_read():
    assert crosscheck.parse(PRINTED, "M2 at tt") == {"id": 2.00012e-05, "gm": 3.0002e-04, "vgs": 1.05013}


@pytest.mark.parametrize("field", crosscheck.FIELDS)
def test_a_record_without_a_field_is_refused(field, tmp_path):
    sizing = small()
    del sizing["corners"]["tt"]["devices"]["M2"][field]
    message = f"sizing corner tt device M2: no {field}"
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.compare(sizing, "M2", "tt", {"id": 2e-05, "gm": 3e-04, "vgs": 1.05})
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.simulate(sizing, "M2", "tt", tmp_path / "never")
    assert not (tmp_path / "never").exists()


def spoil(edit):
    sizing = small()
    edit(sizing)
    return sizing


MISSING = [
    pytest.param(small(), "M9", "tt", "sizing: no device M9", id="device"),
    pytest.param(small(), "M2", "ss_cold", "sizing: no corner ss_cold", id="corner"),
    pytest.param(spoil(lambda s: s["corners"]["tt"]["devices"].pop("M2")), "M2", "tt",
                 "sizing corner tt: no device M2", id="device at a corner"),
    pytest.param(spoil(lambda s: s["devices"].pop("M2")), "M2", "tt", "sizing: no device M2", id="device size"),
    pytest.param(spoil(lambda s: s.pop("corners")), "M2", "tt", "sizing: no section corners", id="corners"),
    pytest.param(spoil(lambda s: s["corners"]["tt"]["devices"]["M2"].update(gm="0.3 mS")), "M2", "tt",
                 "sizing corner tt device M2: gm '0.3 mS' is not a number", id="gm not a number"),
    pytest.param(spoil(lambda s: s["corners"]["tt"]["devices"]["M2"].update(id=0.0)), "M2", "tt",
                 "sizing corner tt device M2: id 0 is not positive", id="zero id"),
]


@pytest.mark.parametrize("sizing, device, corner, message", MISSING)
def test_what_the_sizing_lacks_is_named(sizing, device, corner, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.compare(sizing, device, corner, {"id": 2e-05, "gm": 3e-04, "vgs": 1.05})


SIMULATE_MISSING = [
    pytest.param(small(), "M9", "tt", "sizing: no device M9", id="device"),
    pytest.param(small(), "M2", "ss_cold", "sizing: no corner ss_cold", id="corner"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].update(kind="nokit")), "M2", "tt",
                 "sizing device M2: kind 'nokit' is not one of", id="kind"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].pop("nf")), "M2", "tt", "sizing device M2: no nf", id="nf"),
    pytest.param(spoil(lambda s: s["corners"]["tt"].pop("temp")), "M2", "tt", "sizing corner tt: no temp",
                 id="temp"),
    pytest.param(spoil(lambda s: s["corners"]["tt"].pop("process")), "M2", "tt", "sizing corner tt: no process",
                 id="process"),
]


@pytest.mark.parametrize("sizing, device, corner, message", SIMULATE_MISSING)
def test_simulate_names_what_the_sizing_lacks(sizing, device, corner, message, tmp_path):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.simulate(sizing, device, corner, tmp_path / "never")
    assert not (tmp_path / "never").exists()


def test_a_simulation_without_a_figure_is_refused():
    with pytest.raises(CrossCheckError, match="simulation of M2 at tt: no gm"):
        crosscheck.compare(small(), "M2", "tt", {"id": 2e-05, "vgs": 1.05})


@pytest.mark.parametrize("figure", crosscheck.FIGURES)
@pytest.mark.parametrize("factor, ok", [(1.0301, False), (1.0299, True), (0.9699, False), (0.9701, True)])
def test_three_percent_is_the_limit(figure, factor, ok):
    sizing = small()
    record = sizing["corners"]["tt"]["devices"]["M2"]
    simulated = {name: record[name] for name in crosscheck.FIGURES}
    simulated[figure] *= factor
    rows = crosscheck.compare(sizing, "M2", "tt", simulated)
    assert [row.figure for row in rows] == list(crosscheck.FIGURES)
    assert {row.figure: row.ok for row in rows} == {name: ok or name != figure for name in crosscheck.FIGURES}
    assert {row.figure: row.ratio for row in rows}[figure] == pytest.approx(factor, rel=1e-12)
    assert crosscheck.verdict(rows) is ok


def test_no_rows_is_no_verdict():
    with pytest.raises(CrossCheckError, match="no figures"):
        crosscheck.verdict([])


def test_a_missing_or_garbled_sizing_file_is_refused(tmp_path):
    with pytest.raises(CrossCheckError, match="no such sizing"):
        crosscheck.read(tmp_path / "opamp.sizing.json")
    (tmp_path / "cut.json").write_text('{"devices": {"M2": ')
    with pytest.raises(CrossCheckError, match="cut.json: unreadable"):
        crosscheck.read(tmp_path / "cut.json")
