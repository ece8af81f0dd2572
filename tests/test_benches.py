import csv
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
CONFIG = CASES / "benches.toml"
CORNER = "tt"
BOLTZMANN = 1.380649e-23
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# conditions that the decks set
SWEEP = (1.0, 10e9)
STEP = 0.01
RAMP = 1e-9
BAND = 1e-3
RUN_NS = 4000.0
STEP_LOW, STEP_HIGH = 0.8, 1.5
RIPPLE_HZ = 1e3
SUPPLY_RAMP = 10e-6
STARTUP_END = 50e-6
STARTED_BAND = 0.1
LOOP = ("gain_db", "ugf_mhz", "pm_deg", "gm_db")
COUNTS = ("crossings", "phase_crossings")
SLEW_MODELS = ("slew_rise", "slew_fall")


# model cells and their element values

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def elements(model):
    values = {}
    for line in (CASES / f"{model}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            values.update((name.lower(), number(value)) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
        elif words and words[0][0].lower() in "rclegiv":
            values[words[0].lower()] = number(words[-1])
    return values


def corner():
    [entry] = [entry for entry in tomllib.loads(CONFIG.read_text())["corner"] if entry["name"] == CORNER]
    return entry


def simulate(folder, model, *benches):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed", pytrace=False)
    out = folder / "-".join((model, *benches))
    run = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", CORNER, "-j", "2",
                          "-D", f"model={model}", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    with open(out / "spec" / "values.csv", newline="") as stream:
        values = {row["row"]: float(row["value"]) for row in csv.DictReader(stream) if row["where"] == CORNER}
    return run, values, out


def simulated(folder, model, *benches):
    run, values, _ = simulate(folder, model, *benches)
    assert run.returncode == 0, run.stdout + run.stderr
    return values


# loop gains of the model cells

def first_stage(e, s):
    return e["g1"] * e["r1"] / (1 + s * e["r1"] * e["c1"])


def pole_pair(r, l, c, s):
    return 1 / (s * s * l * c + s * r * c + 1)


def three_pole(e, s):
    return first_stage(e, s) * e["e2"] * pole_pair(e["r2"], e["l2"], e["c2"], s) * e["eout"]


def two_pole(e, s):
    return first_stage(e, s) * e["e2"] / (1 + s * e["r2"] * e["c2"]) * e["eout"]


def output_resistance(e, s):
    load = corner()["params"]["cload"]
    return first_stage(e, s) * e["e2"] * pole_pair(e["r2"], e["l2"], e["c2"], s) * e["e3"] / (1 + s * e["rout"] * load)


def crossings(e, s):
    series = e["r3"] + s * e["l3"] + 1 / (s * e["c3"])
    second = e["g2"] * e["r2"] * series / (e["r2"] + series)
    return first_stage(e, s) * second * e["e3"] * pole_pair(e["r4"], e["l4"], e["c4"], s) * e["eout"]


def phase_crossings(e, s):
    band = s * e["r5"] * e["c5"] / (s * s * e["l5"] * e["c5"] + s * e["r5"] * e["c5"] + 1)
    return three_pole(e, s) + e["ex"] * band * e["es"]


LOOPS = {
    "three_pole": three_pole,
    "two_pole": two_pole,
    "output_resistance": output_resistance,
    "crossings_first": crossings,
    "crossings_last": crossings,
    "phase_crossings_first": phase_crossings,
    "phase_crossings_last": phase_crossings,
}


def hand_loop(model):
    values = elements(model)

    def gain(frequency):
        return LOOPS[model](values, 2j * math.pi * frequency)

    def decibels(frequency):
        return 20 * math.log10(abs(gain(frequency)))

    frequencies = np.geomspace(*SWEEP, 400001)
    loop = gain(frequencies)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # the phase near a grid point, without a wrap between
    def phase_near(frequency, k):
        return phase[k] + math.degrees(np.angle(gain(frequency) / loop[k]))

    unity, margins = [], []
    for k in np.flatnonzero(np.diff(magnitude >= 0)):
        frequency = brentq(decibels, frequencies[k], frequencies[k + 1], xtol=1e-6, rtol=1e-12)
        unity.append(frequency)
        margins.append(180 + phase_near(frequency, k))

    attenuations = []
    for k in np.flatnonzero(np.diff(phase >= -180)):
        frequency = brentq(lambda f: phase_near(f, k) + 180, frequencies[k], frequencies[k + 1], xtol=1e-6, rtol=1e-12)
        attenuations.append(-decibels(frequency))

    figures = {"gain_db": decibels(SWEEP[0]), "crossings": len(margins), "phase_crossings": len(attenuations),
               "gm_db": min(attenuations) if attenuations else -decibels(SWEEP[1])}
    if margins:
        figures.update(ugf_mhz=unity[0] / 1e6, pm_deg=min(margins))
    return figures, margins, attenuations


# the models are what their cases need

def test_the_three_pole_model_is_near_the_amplifier():
    figures, _, _ = hand_loop("three_pole")
    assert figures["gain_db"] == pytest.approx(90, abs=1)
    assert figures["ugf_mhz"] == pytest.approx(15, abs=1)
    assert figures["pm_deg"] == pytest.approx(60, abs=3)
    assert figures["gm_db"] == pytest.approx(12, abs=1)
    assert (figures["crossings"], figures["phase_crossings"]) == (1, 1)


def test_the_two_pole_phase_never_reaches_180_degrees():
    figures, _, attenuations = hand_loop("two_pole")
    assert attenuations == []
    assert figures["gm_db"] > 100


def test_the_output_resistance_costs_phase():
    assert hand_loop("output_resistance")[0]["pm_deg"] < hand_loop("three_pole")[0]["pm_deg"] - 2


def apart(values, least):
    return all(abs(value - values[least]) > 0.02 * abs(values[least]) for i, value in enumerate(values) if i != least)


@pytest.mark.parametrize("model, which, least", [
    ("crossings_first", 1, 0),
    ("crossings_last", 1, 2),
    ("phase_crossings_first", 2, 0),
    ("phase_crossings_last", 2, 2),
])
def test_the_least_margin_is_where_the_model_puts_it(model, which, least):
    found = hand_loop(model)[which]
    assert len(found) == 3
    assert int(np.argmin(found)) == least
    assert apart(found, least)


def test_the_offsets_are_of_each_sign():
    assert elements("slew_rise")["vos"] > 0 > elements("slew_fall")["vos"]


@pytest.mark.parametrize("model, slower, faster", [("slew_rise", "rise", "fall"), ("slew_fall", "fall", "rise")])
def test_the_slew_models_are_limited_by_their_currents(model, slower, faster):
    e = elements(model)
    assert e[slower] < 0.9 * e[faster]

    # the linear range is a hundredth of the edge's last fifth, and r1 takes a thousandth of the current at most
    assert e[faster] / e["gm"] < 0.01 * 0.2 * (STEP_HIGH - STEP_LOW)
    assert STEP_HIGH / e["r1"] < 1e-3 * e[slower]


def test_the_supplies_reach_the_output_apart():
    e = elements("rejection")
    assert abs(math.log10(e["edd"] / e["ess"])) > 1


def test_the_late_starts_fall_inside_the_run():
    for model in ("startup_late", "startup_supply"):
        assert 0 < start_us(model) < 0.9 * (STARTUP_END - SUPPLY_RAMP) * 1e6
    assert elements("startup_early")["finish"] < SUPPLY_RAMP
    assert start_us("startup_early") == 0


# loop bench

@pytest.mark.parametrize("model", list(LOOPS))
def test_the_loop_bench_reads_the_model(model, tmp_path):
    figures, _, _ = hand_loop(model)
    values = simulated(tmp_path, model, "loop")
    for name in LOOP:
        assert values[name] == pytest.approx(figures[name], rel=0.02), name
    for name in COUNTS:
        assert values[name] == figures[name], name


def test_a_loop_gain_below_0_db_fails_the_loop_bench(tmp_path):
    run, values, out = simulate(tmp_path, "below_unity", "loop")
    assert abs(first_stage(elements("below_unity"), 0)) < 1
    assert run.returncode == 1
    assert "loop tt: ngspice: exit code 1" in run.stdout
    assert "the loop gain never crosses 0 dB" in (out / "spec" / "loop" / CORNER / "run.log").read_text()
    assert values == {}


@pytest.mark.parametrize("bench", ["loop", "offset", "slew", "psrr", "cmrr", "startup"])
@pytest.mark.parametrize("model", ["missing", "garbled"])
def test_a_missing_or_garbled_model_fails_the_run(model, bench, tmp_path):
    run, values, _ = simulate(tmp_path, model, bench)
    assert run.returncode != 0
    assert values == {}


# noise, supply and settling of one model

@pytest.fixture(scope="module")
def one_pole(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("benches"), "one_pole", "noise", "supply", "settle")


@pytest.mark.parametrize("name, frequency", [("vn_1k_nv", 1e3), ("vn_10k_nv", 1e4), ("vn_100k_nv", 1e5)])
def test_the_noise_bench_reads_the_input_resistors(one_pole, name, frequency):
    e = elements("one_pole")
    kelvin = corner()["temp"] + 273.15
    shaped = e["rq"] / (1 + (2 * math.pi * frequency * e["rq"] * e["cq"]) ** 2)
    density = math.sqrt(4 * BOLTZMANN * kelvin * (e["rn"] + shaped + 1 / (e["g1"] ** 2 * e["r1"])))
    assert one_pole[name] == pytest.approx(density * 1e9, rel=0.02)


def test_the_supply_bench_reads_the_current_from_vdd(one_pole):
    assert one_pole["idd_ua"] == pytest.approx(elements("one_pole")["idd"] * 1e6, rel=0.02)


# a ramp of RAMP into one pole leaves tau / RAMP (exp(RAMP / tau) - 1) exp(-t / tau) of the step, and the
# loop's finite gain leaves 1 - g of it for good
def settling_ns(model):
    e = elements(model)
    gain = e["g1"] * e["r1"]
    tau = e["r1"] * e["c1"] / (1 + gain)
    closed = gain / (1 + gain)
    return tau * math.log(closed * tau / RAMP * math.expm1(RAMP / tau) / (BAND - (1 - closed))) * 1e9


def test_the_settle_bench_reads_one_pole(one_pole):
    assert one_pole["settle_ns"] == pytest.approx(settling_ns("one_pole"), rel=0.02)


def test_the_settle_bench_reads_a_late_settling_before_the_last_tenth(tmp_path):
    assert settling_ns("late_inside") < 0.9 * RUN_NS < settling_ns("late_past")
    assert simulated(tmp_path, "late_inside", "settle")["settle_ns"] == pytest.approx(settling_ns("late_inside"),
                                                                                      rel=0.02)


@pytest.mark.parametrize("model", ["late_past", "ringing"])
def test_the_settle_bench_prints_the_end_of_the_run_when_never_settled(model, tmp_path):
    assert simulated(tmp_path, model, "settle")["settle_ns"] == pytest.approx(RUN_NS, rel=1e-9)


# bias bench

def test_the_bias_bench_reads_the_copies(tmp_path):
    e = elements("bias")
    values = simulated(tmp_path, "three_pole", "bias")
    assert values["iref_ua"] == pytest.approx((e["i0"] + e["i1"]) * 1e6, rel=0.02)
    assert values["leak_ua"] == pytest.approx(e["i1"] * 1e6, rel=0.02)


# offset and slew of two models, one slower rising and one slower falling

def offset_mv(model):
    e = elements(model)
    gain = e["gm"] * e["r1"]
    vcm = corner()["params"]["vcm"]
    return (gain / (1 + gain) * (vcm + e["vos"]) - vcm) * 1e3


def slew_vus(model):
    e = elements(model)
    figures = {"slew_rise_vus": e["rise"] / e["c1"] / 1e6, "slew_fall_vus": e["fall"] / e["c1"] / 1e6}
    return figures | {"slew_vus": min(figures.values())}


@pytest.fixture(scope="module")
def slewing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew")
    return {model: simulated(folder, model, "offset", "slew") for model in SLEW_MODELS}


@pytest.mark.parametrize("model", SLEW_MODELS)
def test_the_offset_bench_reads_the_source_in_series_with_the_input(slewing, model):
    assert slewing[model]["vos_mv"] == pytest.approx(offset_mv(model), rel=0.02)


@pytest.mark.parametrize("model", SLEW_MODELS)
def test_the_slew_bench_reads_both_edges_and_the_slower(slewing, model):
    for name, value in slew_vus(model).items():
        assert slewing[model][name] == pytest.approx(value, rel=0.02), name


# supply and common-mode rejection of one model

def follower(e, frequency):
    impedance = e["r1"] / (1 + 2j * math.pi * frequency * e["r1"] * e["c1"])
    return impedance * (e["g1"] + e["gp"]) / (1 + impedance * (e["g1"] - e["gn"]))


@pytest.fixture(scope="module")
def rejection(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("rejection"), "rejection", "psrr", "cmrr")


@pytest.mark.parametrize("name, source", [("psrr_pos_1k_db", "edd"), ("psrr_neg_1k_db", "ess")])
def test_the_psrr_bench_reads_each_supply(rejection, name, source):
    e = elements("rejection")
    assert rejection[name] == pytest.approx(-20 * math.log10(abs(e[source] * follower(e, RIPPLE_HZ))), rel=0.02)


def test_the_cmrr_bench_reads_the_common_mode_gain(rejection):
    e = elements("rejection")

    # the pole and the servo divide both runs alike, so they leave the ratio
    differential = e["g1"] + (e["gp"] - e["gn"]) / 2
    common = e["gp"] + e["gn"]
    assert rejection["cmrr_db"] == pytest.approx(20 * math.log10(abs(differential / common)), rel=0.02)


# start-up from the supply ramp

def start_us(model):
    e = elements(model)
    window = STARTUP_END - SUPPLY_RAMP
    settled = e.get("settled", e["live"])
    if "iref" in e:
        # the amplifier's own current is late beside a live reference
        fraction = ((1 - STARTED_BAND) * (e["live"] + e["iref"]) - e["iref"]) / e["live"]
    elif abs(settled / e["live"] - 1) > STARTED_BAND:
        return window * 1e6
    else:
        # the reference is late, and the supply current with idd beside it comes into the band first
        fraction = (1 - STARTED_BAND) * e["live"] / settled
    start = max(0.0, e["begin"] + fraction * (e["finish"] - e["begin"]) - SUPPLY_RAMP)
    return (window if start > 0.9 * window else start) * 1e6


@pytest.mark.parametrize("model", ["startup_late", "startup_supply"])
def test_the_startup_bench_reads_a_late_start(model, tmp_path):
    values = simulated(tmp_path, model, "startup")
    assert values["start_us"] == pytest.approx(start_us(model), rel=0.02)
    assert values["iref_ratio"] == pytest.approx(1, rel=0.02)


def test_a_reference_live_before_the_end_of_the_ramp_starts_at_0(tmp_path):
    values = simulated(tmp_path, "startup_early", "startup")
    assert values["start_us"] == 0
    assert values["iref_ratio"] == pytest.approx(1, rel=0.02)


def test_a_reference_that_never_starts_prints_the_end_of_the_run(tmp_path):
    e = elements("startup_dead")
    values = simulated(tmp_path, "startup_dead", "startup")
    assert values["start_us"] == pytest.approx((STARTUP_END - SUPPLY_RAMP) * 1e6, rel=1e-9)
    assert values["iref_ratio"] == pytest.approx(e["dead"] / e["live"], rel=0.02)


@pytest.mark.parametrize("model, settled", [("startup_band_inside", 0.905), ("startup_band_past", 0.895),
                                            ("startup_tenth_inside", 1), ("startup_tenth_past", 1)])
def test_the_startup_bench_holds_the_band_and_the_last_tenth(model, settled, tmp_path):
    e = elements(model)
    assert e.get("settled", e["live"]) / e["live"] == pytest.approx(settled)
    values = simulated(tmp_path, model, "startup")
    assert values["start_us"] == pytest.approx(start_us(model), rel=0.02)
    assert values["iref_ratio"] == pytest.approx(settled, rel=0.002)


# a false dc state: the offset bench reads the state that the supply ramp reaches

def test_the_offset_bench_reads_the_powered_up_state_not_a_false_dc_one(tmp_path):
    e = elements("latched")
    gain = e["gm"] * e["r2"]
    vcm = corner()["params"]["vcm"]
    values = simulated(tmp_path, "latched", "offset")
    assert values["vos_mv"] == pytest.approx((gain / (1 + gain) * (vcm + e["vos"]) - vcm) * 1e3, rel=0.02)

    # the same model from a dc operating point sits in a false state, tens of millivolts further off
    deck = tmp_path / "dc.sp"
    deck.write_text("* dc point of the latched model\n"
                    f".include {CASES / 'latched.spice'}\n"
                    "xdut inp out out vdd 0 opamp\nvdd vdd 0 3.3\nvin inp 0 1.65\n"
                    ".control\nop\nlet vos = (v(out) - v(inp)) * 1e3\necho \"vos_mv = $&vos\"\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    [dc] = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("vos_mv")]
    assert dc > values["vos_mv"] + 40
