import copy
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from icepole import check, circuit, crosscheck, raw
from icepole.crosscheck import CrossCheckError
from icepole.schema import KINDS

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(os.environ.get("ICEPOLE_SIZING") or ROOT / "design" / "opamp.sizing.json")
WORKERS = 3
CORNERS = ("tt", "ff_hot")
CONDUCTANCE = ("M10", "ss_cold")
PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"

HELD = [pytest.param(device, corner, id=f"{device}-{corner}") for corner in CORNERS for device in crosscheck.HELD]
STARTUP = [pytest.param(device, corner, id=f"{device}-{corner}") for corner in CORNERS for device in circuit.STARTUP]


@pytest.fixture(scope="module")
def sizing():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING}: no sizing to cross-check; icepole size writes it, or ICEPOLE_SIZING names "
                    f"another", pytrace=False)
    return crosscheck.read(SIZING)


def wrong_corner(sizing):
    wrong = copy.deepcopy(sizing)
    wrong["corners"]["tt"]["devices"]["M2"] = copy.deepcopy(sizing["corners"]["ff_hot"]["devices"]["M2"])
    return wrong


def swapped(sizing):
    swapped = copy.deepcopy(sizing)
    record = swapped["corners"]["tt"]["devices"]["M2"]
    record["vgs"], record["vds"] = record["vds"], record["vgs"]
    return swapped


# one deck a corner with every device, M10's drain steps at ss_cold, and M2 at two spoilt records
@pytest.fixture(scope="module")
def simulations(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    jobs = {corner: (crosscheck.simulate_corner, (sizing, corner, folder / corner)) for corner in CORNERS}
    jobs["conductance"] = (crosscheck.conductance, (sizing, *CONDUCTANCE, folder / "conductance"))
    jobs["wrong"] = (crosscheck.simulate, (wrong_corner(sizing), "M2", "tt", folder / "wrong"))
    jobs["swapped"] = (crosscheck.simulate, (swapped(sizing), "M2", "tt", folder / "swapped"))

    def run(job):
        function, arguments = job
        started = time.monotonic()
        return function(*arguments), time.monotonic() - started

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, job) for name, job in jobs.items()}
    elapsed = time.monotonic() - started

    timing = [f"{name} {future.result()[1]:.1f} s" for name, future in futures.items() if future.exception() is None]
    print(f"\ncrosscheck: {len(jobs)} ngspice runs on {WORKERS} workers in {elapsed:.1f} s ({', '.join(timing)})")
    return futures


def result(simulations, name):
    return simulations[name].result()[0]


def table(rows):
    bounded = rows and isinstance(rows[0], crosscheck.Limit)
    return "\n".join(["figure  simulated  bound" if bounded else "figure  sizing  simulated  ratio"]
                     + crosscheck.lines(rows))


# ngspice against the sizing

def test_every_device_that_carries_current_is_held(sizing):
    named = set(sizing.get("devices") or {})
    held = set(crosscheck.HELD) | set(circuit.STARTUP)
    assert sorted(named - held - set(circuit.BYPASS)) == []
    assert sorted(held - named) == []


@pytest.mark.parametrize("device, corner", HELD)
def test_device_alone_matches_the_sizing(sizing, simulations, device, corner):
    simulated = crosscheck.figures(result(simulations, corner), device)
    rows = crosscheck.compare(sizing, device, corner, simulated)
    print(f"\n{device} at {corner}, isub {simulated['isub']:.3g} A\n{table(rows)}")
    assert crosscheck.verdict(rows), f"{device} at {corner}\n{table(rows)}"


@pytest.mark.parametrize("device, corner", STARTUP)
def test_startup_device_is_held(sizing, simulations, device, corner):
    rows = crosscheck.startup(sizing, device, corner, result(simulations, corner))
    print(f"\n{device} at {corner}\n{table(rows)}")
    assert crosscheck.verdict(rows), f"{device} at {corner}\n{table(rows)}"


def test_m10_terminal_conductance_at_ss_cold(sizing, simulations):
    simulated = result(simulations, "conductance")
    rows = crosscheck.compare_conductance(sizing, *CONDUCTANCE, simulated)
    print(f"\nM10 at ss_cold, channel gds {simulated['channel']:.4g} S and isub slope {simulated['substrate']:.4g} S"
          f"\n{table(rows)}")
    assert crosscheck.verdict(rows), table(rows)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_a_planted_conductance_error_is_flagged(sizing, simulations, factor):
    planted = copy.deepcopy(sizing)
    planted["corners"]["ss_cold"]["devices"]["M10"]["gds"] *= factor
    rows = crosscheck.compare_conductance(planted, *CONDUCTANCE, result(simulations, "conductance"))
    assert not crosscheck.verdict(rows), table(rows)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_a_planted_pull_up_error_is_flagged(sizing, simulations, factor):
    planted = copy.deepcopy(sizing)
    planted["corners"]["tt"]["devices"]["MS1"]["id"] *= factor
    rows = crosscheck.startup(planted, "MS1", "tt", result(simulations, "tt"))
    assert not crosscheck.verdict(rows), table(rows)


def test_a_lookup_at_the_wrong_corner_fails(sizing, simulations):
    wrong = wrong_corner(sizing)

    # against the tt simulation of the sizing's own bias, then at the bias of the copied record
    simulated = crosscheck.figures(result(simulations, "tt"), "M2")
    rows = crosscheck.compare(wrong, "M2", "tt", simulated)
    assert not crosscheck.verdict(rows), table(rows)
    rows = crosscheck.compare(wrong, "M2", "tt", result(simulations, "wrong"))
    assert not crosscheck.verdict(rows), table(rows)


def test_swapped_vgs_and_vds_fail(sizing, simulations):
    # the sizing's current is usually passed before the sweep starts, so no vgs is found
    try:
        rows = crosscheck.compare(swapped(sizing), "M2", "tt", result(simulations, "swapped"))
    except CrossCheckError as error:
        assert "no vgs" in str(error), str(error)
        return
    assert not crosscheck.verdict(rows), table(rows)


# a small sizing and ngspice's plots for it

def layout(kind, w, l, nf):
    finger = 5.0 if kind == PFET else 4.0
    return {"kind": kind, "w": w, "l": l, "nf": nf, "ad": 0.29 * finger, "as": 0.29 * finger,
            "pd": 2 * (finger + 0.29), "ps": 2 * (finger + 0.29)}


def small():
    return {
        "devices": {"M2": layout(PFET, 300.0, 2.0, 60), "M5": layout(NFET, 40.0, 1.0, 10),
                    "MS1": layout(PFET, 0.42, 20.0, 1), "MS2": layout(NFET, 4.0, 4.0, 1),
                    "MS3": layout(NFET, 36.0, 1.0, 9)},
        "corners": {"tt": {"process": "tt", "temp": 27, "devices": {
            "M2": {"id": 2e-05, "gm": 3e-04, "gds": 2e-06, "vgs": 1.05, "vds": 2.2, "vsb": 0.0},
            "M5": {"id": 4e-05, "gm": 5e-04, "gds": 3e-06, "vgs": 0.9, "vds": 0.4, "vsb": 0.6},
            "MS1": {"id": 1.6e-06, "gm": 2.8e-06, "vgs": 3.3, "vds": 3.2, "vsb": 0.0},
            "MS2": {"id": 2.7e-21, "gm": 1e-19, "vgs": -0.77, "vds": 1.29, "vsb": 0.87},
            "MS3": {"id": 1.6e-06, "gm": 2.3e-04, "vgs": 0.87, "vds": 0.1, "vsb": 0.0}}}},
    }


PARAMETERS = {"isub": 1e-09, "gds": 1e-06, "vth": 0.75}
SLOPE = 0.05


def plots(sizing, corner="tt", devices=None):
    """op and vgs-sweep plots in which every device sits exactly at its record"""
    op, shift = {}, {crosscheck.SWEPT: crosscheck.shift_axis()}
    for device, record in sizing["corners"][corner]["devices"].items():
        if devices is not None and device not in devices:
            continue
        kind = sizing["devices"][device]["kind"]
        sign = KINDS[kind]
        if device == crosscheck.HOLDER:
            op[crosscheck.drain_node(device)] = np.array([0.004])
        else:
            op[crosscheck.terminal(device)] = np.array([-sign * record.get("id", 1e-06)])
        for figure in crosscheck.PARAMETERS:
            value = record.get(figure, 1e-06) if figure in ("id", "gm") else PARAMETERS[figure]
            op[crosscheck.vector(device, kind, figure)] = np.array([sign * value])
        if device in crosscheck.HELD:
            current = record.get("id", 1e-06) * np.exp(shift[crosscheck.SWEPT] / SLOPE)
            shift[crosscheck.terminal(device)] = -sign * current
    return {crosscheck.OP: raw.Plot(crosscheck.OP_PLOT, op), crosscheck.SHIFT: raw.Plot(crosscheck.DC_PLOT, shift)}


@pytest.fixture
def fake(monkeypatch):
    """ngspice replaced: each deck is kept, and the raw files read as the plots given"""
    state = {"decks": [], "plots": None}

    def run(folder, text):
        state["decks"].append(text)
        return Path(folder)

    def plot_of(path, name, where):
        found = state["plots"].get(Path(path).name)
        if found is None or found.name != name:
            raise CrossCheckError(f"{where}: no '{name}' plot")
        return found

    monkeypatch.setattr(crosscheck.characterise, "run_ngspice", run)
    monkeypatch.setattr(crosscheck.characterise, "models", lambda: "kit.lib")
    monkeypatch.setattr(crosscheck, "plot_of", plot_of)
    return state


def faked(fake, sizing, edit=None, devices=crosscheck.HELD + circuit.STARTUP, folder=Path("never")):
    fake["plots"] = plots(sizing)
    if edit:
        edit(fake["plots"])
    present = [device for device in devices if device in sizing["devices"]]
    return crosscheck.simulate_corner(sizing, "tt", folder, present)


# deck

def test_deck_biases_each_device_at_its_signs_and_size(fake):
    sizing = small()
    faked(fake, sizing)
    lines = fake["decks"][0].splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:5] == ['.lib "kit.lib" tt', ".temp 27", "vshift shift 0 dc 0", "eshift unshift 0 shift 0 -1"]

    # held gates ride on the shift, pfets on its negative; start-up gates sit at ground
    assert "vg_m2 g_m2 unshift dc -1.05" in lines
    assert "vd_m2 d_m2 0 dc -2.2" in lines
    assert "vb_m2 b_m2 0 dc 0" in lines
    assert f"xm2 d_m2 g_m2 0 b_m2 sky130_fd_pr__{PFET} w=300 l=2 nf=60 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "vg_m5 g_m5 shift dc 0.9" in lines
    assert "vb_m5 b_m5 0 dc -0.6" in lines
    assert f"xm5 d_m5 g_m5 0 b_m5 sky130_fd_pr__{NFET} w=40 l=1 nf=10 ad=1.16 as=1.16 pd=8.58 ps=8.58" in lines
    assert "vg_ms1 g_ms1 0 dc -3.3" in lines
    assert "vg_ms2 g_ms2 0 dc -0.77" in lines
    assert "vb_ms2 b_ms2 0 dc -0.87" in lines

    # the holder sinks the pull-up's current, with no drain source
    assert "if_ms3 0 d_ms3 dc 1.6e-06" in lines
    assert not any(line.startswith("vd_ms3") for line in lines)

    assert "op" in lines and "write op.raw" in lines
    assert "dc vshift -0.3 0.3 0.001" in lines and "write shift.raw" in lines
    op_save, shift_save = [line for line in lines if line.startswith("save ")]
    assert "i(vd_m2)" in op_save.split() and "v(d_ms3)" in op_save.split()
    assert f"@m.xm5.msky130_fd_pr__{NFET}[isub]" in op_save.split()
    assert shift_save.split()[1:] == ["i(vd_m2)", "i(vd_m5)"]


def test_the_drain_deck_steps_vds_either_side():
    sizing = small()
    text = crosscheck.drain_deck("M2", crosscheck.size_of(sizing, "M2"), crosscheck.record_of(sizing, "M2", "tt"),
                                 "tt", 27, "kit.lib")
    lines = text.splitlines()
    assert lines[1:3] == ['.lib "kit.lib" tt', ".temp 27"]
    assert "vg_m2 g_m2 0 dc -1.05" in lines
    assert "dc vd_m2 -2.199 -2.201 -0.001" in lines
    assert "write drain.raw" in lines


# figures from the plots

def test_figures_at_the_record_match(fake):
    sizing = small()
    simulation = faked(fake, sizing)
    for device in ("M2", "M5"):
        simulated = crosscheck.figures(simulation, device)
        record = sizing["corners"]["tt"]["devices"][device]
        assert simulated["id"] == pytest.approx(record["id"], rel=1e-12)
        assert simulated["gm"] == pytest.approx(record["gm"], rel=1e-12)
        assert simulated["vgs"] == pytest.approx(record["vgs"], abs=1e-9)
        assert crosscheck.verdict(crosscheck.compare(sizing, device, "tt", simulated))


def scale(device, factor):
    def edit(found):
        vectors = found[crosscheck.SHIFT].vectors
        vectors[crosscheck.terminal(device)] = vectors[crosscheck.terminal(device)] * factor
    return edit


@pytest.mark.parametrize("factor, message", [
    pytest.param(math.exp(-0.31 / SLOPE), "is not reached up to vgs 1.35", id="not reached"),
    pytest.param(math.exp(0.31 / SLOPE), "is already past", id="passed at the start"),
    pytest.param(-1.0, "is not reached", id="wrong sign"),
])
def test_a_current_outside_the_sweep_gives_no_vgs(fake, factor, message):
    sizing = small()
    simulated = crosscheck.figures(faked(fake, sizing, scale("M2", factor)), "M2")
    assert "vgs" not in simulated
    with pytest.raises(CrossCheckError, match=f"simulation of M2 at tt: no vgs, .*{message}"):
        crosscheck.compare(sizing, "M2", "tt", simulated)


@pytest.mark.parametrize("shift, expected", [(0.2999, 1.3499), (-0.2999, 0.7501)])
def test_vgs_is_found_at_either_end_of_the_sweep(fake, shift, expected):
    sizing = small()
    simulated = crosscheck.figures(faked(fake, sizing, scale("M2", math.exp(-shift / SLOPE))), "M2")
    assert simulated["vgs"] == pytest.approx(expected, abs=1e-5)


def drop(name, plot=crosscheck.OP):
    def edit(found):
        found[plot].vectors.pop(name)
    return edit


def spoil_vector(name, value, plot=crosscheck.OP):
    def edit(found):
        vectors = found[plot].vectors
        vectors[name] = vectors[name].copy()
        vectors[name][0] = value
    return edit


# a garbled vector of one device fails that device alone, a garbled sweep every held device
GARBLED = [
    pytest.param(drop("i(vd_m2)"), "no vector i\\(vd_m2\\)", True, id="no terminal current"),
    pytest.param(drop(f"@m.xm2.msky130_fd_pr__{PFET}[gm]"), "no vector @m.xm2", True, id="no gm"),
    pytest.param(spoil_vector("i(vd_m2)", math.nan), "i\\(vd_m2\\) is not finite", True, id="nan current"),
    pytest.param(drop("i(vd_m2)", crosscheck.SHIFT), "no vector i\\(vd_m2\\)", True, id="no swept current"),
    pytest.param(spoil_vector(crosscheck.SWEPT, -0.25, crosscheck.SHIFT), "the sweep is not", False, id="sweep"),
    pytest.param(lambda found: found.update({crosscheck.SHIFT: raw.Plot(crosscheck.DC_PLOT, {
        crosscheck.SWEPT: crosscheck.shift_axis()[:-1], "i(vd_m2)": np.ones(600)})}), "the sweep is not", False,
        id="short sweep"),
]


@pytest.mark.parametrize("edit, message, alone", GARBLED)
def test_a_garbled_plot_is_refused(fake, edit, message, alone):
    sizing = small()
    simulation = faked(fake, sizing, edit)
    with pytest.raises(CrossCheckError, match=f"simulation of M2 at tt: {message}"):
        crosscheck.figures(simulation, "M2")
    if alone:
        assert crosscheck.verdict(crosscheck.compare(sizing, "M5", "tt", crosscheck.figures(simulation, "M5")))
    else:
        with pytest.raises(CrossCheckError, match=f"simulation of M5 at tt: {message}"):
            crosscheck.figures(simulation, "M5")


def test_a_wrong_sign_current_is_not_positive(fake):
    sizing = small()
    simulation = faked(fake, sizing, spoil_vector("i(vd_m5)", 4e-05))
    with pytest.raises(CrossCheckError, match="simulation of M5 at tt: id -4e-05 is not positive"):
        crosscheck.compare(sizing, "M5", "tt", crosscheck.figures(simulation, "M5"))


def test_a_device_the_sizing_lacks_fails_alone(fake):
    sizing = small()
    del sizing["corners"]["tt"]["devices"]["M5"]["gm"]
    simulation = faked(fake, sizing)
    assert "xm5" not in fake["decks"][0]
    with pytest.raises(CrossCheckError, match="sizing corner tt device M5: no gm"):
        crosscheck.figures(simulation, "M5")
    assert crosscheck.verdict(crosscheck.compare(sizing, "M2", "tt", crosscheck.figures(simulation, "M2")))


def test_the_holder_without_the_pull_up_is_refused(fake):
    sizing = small()
    del sizing["corners"]["tt"]["devices"]["MS1"]["id"]
    simulation = faked(fake, sizing)
    with pytest.raises(CrossCheckError, match="MS3 is fed by MS1's current: .*MS1: no id"):
        crosscheck.figures(simulation, "MS3")


def test_a_device_outside_the_deck_is_named(fake):
    simulation = faked(fake, small(), devices=("M2",))
    with pytest.raises(CrossCheckError, match="simulation of M5 at tt: not in the deck"):
        crosscheck.figures(simulation, "M5")


def test_a_run_that_ngspice_ends_fails(monkeypatch, tmp_path):
    def run(folder, text):
        raise crosscheck.CharacteriseError("ngspice in there ended with status 1")
    monkeypatch.setattr(crosscheck.characterise, "run_ngspice", run)
    monkeypatch.setattr(crosscheck.characterise, "models", lambda: "kit.lib")
    with pytest.raises(CrossCheckError, match="tt: ngspice in there ended"):
        crosscheck.simulate_corner(small(), "tt", tmp_path / "run")


def write_raw(path, plots, cut=0):
    data = b""
    for name, vectors in plots:
        names = list(vectors)
        points = len(vectors[names[0]])
        header = [f"Title: test", f"Plotname: {name}", "Flags: real", f"No. Variables: {len(names)}",
                  f"No. Points: {points}", "Variables:"]
        header += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
        values = np.array([[vectors[vector][point] for vector in names] for point in range(points)], dtype="<f8")
        data += ("\n".join(header) + "\nBinary:\n").encode() + values.tobytes()
    path.write_bytes(data[:len(data) - cut])
    return path


def test_raw_files_are_read_whole(tmp_path):
    path = write_raw(tmp_path / "op.raw", [("Operating Point", {"i(vd_m2)": [2e-05]})])
    plot = crosscheck.plot_of(path, crosscheck.OP_PLOT, "tt")
    assert crosscheck.values_of(plot, "i(vd_m2)", "tt", 1)[0] == 2e-05

    path = write_raw(tmp_path / "cut.raw", [("Operating Point", {"i(vd_m2)": [2e-05]})], cut=3)
    with pytest.raises(CrossCheckError, match="tt: .*cut off"):
        crosscheck.plot_of(path, crosscheck.OP_PLOT, "tt")
    path = write_raw(tmp_path / "two.raw", [("Operating Point", {"a": [1.0]}), ("Operating Point", {"a": [1.0]})])
    with pytest.raises(CrossCheckError, match="tt: two.raw holds 'Operating Point', 'Operating Point', not one"):
        crosscheck.plot_of(path, crosscheck.OP_PLOT, "tt")
    path = write_raw(tmp_path / "dc.raw", [("DC transfer characteristic", {"a": [1.0]})])
    with pytest.raises(CrossCheckError, match="not one 'Operating Point' plot"):
        crosscheck.plot_of(path, crosscheck.OP_PLOT, "tt")
    with pytest.raises(CrossCheckError, match="tt: .*none.raw"):
        crosscheck.plot_of(tmp_path / "none.raw", crosscheck.OP_PLOT, "tt")


# start-up devices

def startup_rows(fake, device, edit=None, sizing=None):
    sizing = sizing or small()
    return crosscheck.startup(sizing, device, "tt", faked(fake, sizing, edit))


def test_the_start_up_devices_at_their_records_are_held(fake):
    for device in circuit.STARTUP:
        rows = startup_rows(fake, device)
        assert crosscheck.verdict(rows), table(rows)
    assert [row.figure for row in startup_rows(fake, "MS1")] == ["id"]


@pytest.mark.parametrize("factor, ok", [(1.0301, False), (1.0299, True), (0.9699, False), (0.9701, True)])
def test_the_pull_up_is_held_by_its_current(fake, factor, ok):
    rows = startup_rows(fake, "MS1", spoil_vector("i(vd_ms1)", 1.6e-06 * factor))
    assert crosscheck.verdict(rows) is ok, table(rows)


BOUND = check.LEAK_SHARE * 1.6e-06


@pytest.mark.parametrize("leak, ok", [(BOUND * 1.0001, False), (BOUND * 0.9999, True), (-BOUND * 1.0001, False),
                                      (0.0, True)])
def test_the_injector_is_held_by_its_leak(fake, leak, ok):
    rows = startup_rows(fake, "MS2", spoil_vector("i(vd_ms2)", -leak))
    assert rows[0].bound == pytest.approx(BOUND, rel=1e-12)
    assert crosscheck.verdict(rows) is ok, table(rows)


# the injector's gate is the start-up node less vbn, 0.87 V in the record
@pytest.mark.parametrize("node, ok", [(0.87 + 0.7499, True), (0.87 + 0.7501, False), (0.004, True)])
def test_the_holder_keeps_the_injectors_gate_below_its_threshold(fake, node, ok):
    rows = startup_rows(fake, "MS3", spoil_vector("v(d_ms3)", node))
    assert rows[0].bound == pytest.approx(PARAMETERS["vth"])
    assert crosscheck.verdict(rows) is ok, table(rows)


def test_a_start_up_device_without_its_figure_fails(fake):
    with pytest.raises(CrossCheckError, match="no vector v\\(d_ms3\\)"):
        startup_rows(fake, "MS3", drop("v(d_ms3)"))
    with pytest.raises(CrossCheckError, match="simulation of MS2 at tt: no vector @m.xms2"):
        startup_rows(fake, "MS3", drop(f"@m.xms2.msky130_fd_pr__{NFET}[vth]"))
    with pytest.raises(CrossCheckError, match="M5 is not a start-up device"):
        startup_rows(fake, "M5")


# drain conductance

def drain_plot(record, kind, gds, points=3, offset=0.0):
    sign = KINDS[kind]
    steps = np.arange(points) - 1.0
    drain = record["vds"] + steps * crosscheck.DRAIN_STEP + offset
    return raw.Plot(crosscheck.DC_PLOT, {
        crosscheck.SWEPT: sign * drain,
        crosscheck.terminal("M2"): -sign * (record["id"] + gds * (drain - record["vds"])),
        crosscheck.vector("M2", kind, "isub"): sign * 1e-9 * (1 + steps),
        crosscheck.vector("M2", kind, "gds"): sign * np.full(points, 0.9 * gds),
    })


@pytest.mark.parametrize("factor, ok", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_five_percent_is_the_conductance_limit(factor, ok):
    sizing = small()
    record = sizing["corners"]["tt"]["devices"]["M2"]
    simulated = crosscheck.conductance_of(drain_plot(record, PFET, record["gds"] * factor), PFET, record, "M2", "M2")
    assert simulated["gds"] == pytest.approx(record["gds"] * factor, rel=1e-6)
    assert simulated["channel"] == pytest.approx(0.9 * record["gds"] * factor)
    assert simulated["substrate"] == pytest.approx(1e-06)
    rows = crosscheck.compare_conductance(sizing, "M2", "tt", simulated)
    assert crosscheck.verdict(rows) is ok, table(rows)


@pytest.mark.parametrize("points, offset, message", [
    pytest.param(2, 0.0, "v-sweep\\) has 2 points, not 3", id="two points"),
    pytest.param(3, 0.002, "swept vds 2.201, 2.202, 2.203 V, not 2.199, 2.2, 2.201 V", id="elsewhere"),
])
def test_a_wrong_drain_sweep_is_refused(points, offset, message):
    record = small()["corners"]["tt"]["devices"]["M2"]
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.conductance_of(drain_plot(record, PFET, 2e-06, points, offset), PFET, record, "M2", "M2")


def test_a_record_without_gds_has_no_conductance():
    sizing = small()
    del sizing["corners"]["tt"]["devices"]["M2"]["gds"]
    with pytest.raises(CrossCheckError, match="sizing corner tt device M2: no gds"):
        crosscheck.compare_conductance(sizing, "M2", "tt", {"gds": 2e-06})
    with pytest.raises(CrossCheckError, match="simulation of M5 at tt: no gds"):
        crosscheck.compare_conductance(small(), "M5", "tt", {})


# sizing entries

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
    pytest.param(spoil(lambda s: s["corners"]["tt"]["devices"]["M2"].update(vgs=-1.05)), "M2", "tt",
                 "sizing corner tt device M2: vgs -1.05 is not positive", id="negative vgs"),
]


@pytest.mark.parametrize("sizing, device, corner, message", MISSING)
def test_what_the_sizing_lacks_is_named(sizing, device, corner, message):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.compare(sizing, device, corner, {"id": 2e-05, "gm": 3e-04, "vgs": 1.05})


def test_only_the_injector_may_have_a_negative_vgs():
    assert crosscheck.record_of(small(), "MS2", "tt")["vgs"] == -0.77
    sizing = spoil(lambda s: s["corners"]["tt"]["devices"]["MS2"].update(vds=0.0))
    with pytest.raises(CrossCheckError, match="device MS2: vds 0 is not positive"):
        crosscheck.record_of(sizing, "MS2", "tt")


SIMULATE_MISSING = [
    pytest.param(small(), "M9", "tt", "sizing: no device M9", id="device"),
    pytest.param(small(), "M2", "ss_cold", "sizing: no corner ss_cold", id="corner"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].update(kind="nokit")), "M2", "tt",
                 "sizing device M2: kind 'nokit' is not one of", id="kind"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].update(kind=NFET)), "M2", "tt",
                 f"sizing device M2: kind {NFET} is not {PFET}", id="kind of another device"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].pop("nf")), "M2", "tt", "sizing device M2: no nf", id="nf"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].pop("ad")), "M2", "tt", "sizing device M2: no ad", id="ad"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].update(ps=-1.0)), "M2", "tt",
                 "sizing device M2: ps -1 is not positive", id="negative ps"),
    pytest.param(spoil(lambda s: s["devices"]["M2"].update(nf=2.5)), "M2", "tt",
                 "sizing device M2: nf 2.5 is not a whole number", id="half finger"),
    pytest.param(spoil(lambda s: s["corners"]["tt"].pop("temp")), "M2", "tt", "sizing corner tt: no temp",
                 id="temp"),
    pytest.param(spoil(lambda s: s["corners"]["tt"].pop("process")), "M2", "tt", "sizing corner tt: no process",
                 id="process"),
]


@pytest.mark.parametrize("sizing, device, corner, message", SIMULATE_MISSING)
def test_simulate_names_what_the_sizing_lacks(sizing, device, corner, message, tmp_path):
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.simulate(sizing, device, corner, tmp_path / "never")
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.conductance(sizing, device, corner, tmp_path / "never")
    assert not (tmp_path / "never").exists()


def test_a_simulation_without_a_figure_is_refused():
    with pytest.raises(CrossCheckError, match="simulation of M2 at tt: no gm$"):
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
