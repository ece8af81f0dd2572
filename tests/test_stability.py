import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from icepole import causes, circuit, hand, isolated, stability
from icepole.circuit import CircuitError
from icepole.model import Model
from icepole.stability import Network, StabilityError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
FREQUENCY = stability.grid()
LOG_FREQUENCY = np.log10(FREQUENCY)

# worked example, section IV of the folded-cascode document
GM1 = GMN = GMC = 2.4e-3
RON = 17.5e3
ROMON = 2.33e3
ROMOP = 4.53e3
GMP = 2.0e-3
ROP = 34e3
C1 = 113e-15
CC = 728e-15
CLOAD = 5e-12

# pair, tail and floating sources, which the document leaves out
SMALL_GDS = 1e-6
FLOATING_GM = 1e-3

# bias cell, every line held by a diode and loaded by no capacitance, so that the lines leave the example alone;
# with MB2 at four times the diode gm and this resistor the beta multiplier's loop gain is 0.5
DIODE_GM = 1e-4
BIAS_GDS = 1e-7
RB = 17.5e3


def device(gm, gds, cgs=0.0, cgd=0.0, cgb=0.0, **values):
    """a device whose gate charge is that of capacitors to its source, drain and body"""
    found = dict(gm=gm, gds=gds, gsub=0.0, gmb=0.0, cgg=cgs + cgd + cgb, cgd=cgd, cgs=cgs, cdg=cgd, cdd=cgd, cds=0.0,
                 csg=cgs, csd=0.0, css=cgs, cdb=0.0, csb=0.0)
    found.update(values)
    return found


def bias_devices():
    amplifier = amplifier_devices()
    found = {name: device(DIODE_GM, BIAS_GDS) for name in stability.FOLLOWER if name not in amplifier}
    found["MB2"]["gm"] = 4 * DIODE_GM
    return found


def worked_devices(ron=RON, mirror_gate=0.0):
    return amplifier_devices(ron, mirror_gate) | bias_devices()


def amplifier_devices(ron=RON, mirror_gate=0.0):
    return {
        "MT": device(2 * GM1, SMALL_GDS),
        "M1": device(GM1, SMALL_GDS),
        "M2": device(GM1, SMALL_GDS),
        "M3": device(GMN, 1 / ron),
        "M4": device(GMN, 1 / ron),
        "M5": device(GMN, 1 / ron),
        "M6": device(GMN, 1 / ron),
        "M7": device(GMP, 1 / ROP, cgs=mirror_gate),
        "M8": device(GMP, 1 / ROP, cgs=mirror_gate),
        "M9": device(GMP, 1 / ROP),
        "M10": device(GMP, 1 / ROP),
        "MFP1": device(FLOATING_GM, SMALL_GDS),
        "MFN1": device(FLOATING_GM, SMALL_GDS),
        "MFP": device(FLOATING_GM, SMALL_GDS),
        "MFN": device(FLOATING_GM, SMALL_GDS),
        # C1 of the document sits at the stage output, gp and gn joined by the floating source
        "MOP": device(GMP, 1 / ROMOP, cgs=C1 / 2),
        "MON": device(GMN, 1 / ROMON, cgs=C1 / 2),
    }


def worked_passives(**changes):
    values = dict(cc1=CC / 2, cc2=CC / 2, cload=CLOAD, cc1_bottom=0.0, cc2_bottom=0.0, cc1_coupling=0.0,
                  cc2_coupling=0.0, rb=RB)
    values.update(changes)
    return values


def hand_gain_db(ron=RON):
    gain = hand.dc_gain(GM1, hand.cascode_resistance(GMN, ron), hand.cascode_resistance(GMP, ROP), gm_on=GMN,
                        gm_op=GMP, ro_on=ROMON, ro_op=ROMOP)
    return hand.decibels(gain)


def near(value):
    # approx alone allows 1e-12 absolute, which would pass any femtofarad
    return pytest.approx(value, rel=1e-9, abs=0)


def synthetic(magnitude, phase):
    """loop gain piecewise linear in log f, from (log f, dB) and (log f, degrees) points"""
    decibels = np.interp(LOG_FREQUENCY, *zip(*magnitude))
    degrees = np.interp(LOG_FREQUENCY, *zip(*phase))
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(degrees))


# network
def test_common_source_stage_has_the_hand_gain_and_stamps():
    network = Network(grounds=("0",))
    network.mos("M", "d", "g", "0", "0", gm=1e-3, gds=1e-5)
    network.charges("M", "d", "g", "0", "0", device(0.0, 0.0, cgs=2e-15, cgd=1e-15, cdb=3e-15))
    G, C, b = network.system("g")
    gate, drain = network.index("g"), network.index("d")
    assert G[drain, gate] == near(1e-3)
    assert G[drain, drain] == near(1e-5)
    assert G[gate, drain] == 0
    assert C[gate, gate] == near(3e-15)
    assert C[gate, drain] == near(-1e-15)
    assert C[drain, drain] == near(4e-15)
    assert np.count_nonzero(b) == 1

    # broken between d and g, the loop is +gm/gds at DC
    loop = stability.loop_gain(network, [1.0], drive="g", output="d")
    assert loop[0] == pytest.approx(100, rel=1e-6)


# two devices on one gate, driven through a resistor, each drain held at 0 V; the second has the first's
# gate-drain charges the other way round
R_GATE = 10e3
GM_SHARED = 1e-4
ANSWERS = ({"cgd": 1e-15, "cdg": 20e-15}, {"cgd": 20e-15, "cdg": 1e-15})


def shared_gate(frequency):
    """the currents into the drains, from the network's stamps with 1 V at in and 0 V at each drain"""
    network = Network(grounds=("0",))
    network.conductance("in", "g", 1 / R_GATE)
    for index, answers in enumerate(ANSWERS, 1):
        network.mos(f"M{index}", f"d{index}", "g", "0", "0", GM_SHARED, 1e-6)
        network.charges(f"M{index}", f"d{index}", "g", "0", "0",
                        device(0.0, 0.0, cgs=30e-15, cgd=answers["cgd"], cdg=answers["cdg"], cdd=answers["cdg"]))
    held = ("in", "d1", "d2")
    size = len(network.nodes)
    G, C = network.matrices(len(held))
    right = np.zeros(size + len(held), dtype=complex)
    for column, node in enumerate(held, size):
        G[network.index(node), column] = G[column, network.index(node)] = 1.0
    right[size] = 1.0
    solution = np.linalg.solve(G + 2j * math.pi * frequency * C, right)
    return -solution[size + 1:]


def test_each_drain_answers_the_gate_with_its_own_charge():
    frequency = 100e6
    s = 2j * math.pi * frequency
    gate = 1 / (1 + s * R_GATE * sum(30e-15 + answers["cgd"] for answers in ANSWERS))
    found = shared_gate(frequency)
    for current, answers in zip(found, ANSWERS):
        assert current == pytest.approx((GM_SHARED - s * answers["cdg"]) * gate, rel=1e-9)
        assert abs(current - (GM_SHARED - s * answers["cgd"]) * gate) > 0.1 * abs(current)


def test_a_floating_device_stamps_rows_and_columns_that_sum_to_zero():
    values = dict(cgg=7e-15, cgd=1e-15, cgs=5e-15, cdg=3e-15, cdd=4e-15, cds=-2e-15, csg=2.5e-15, csd=-0.1e-15,
                  css=3.5e-15, cdb=6e-15, csb=8e-15)
    network = Network(grounds=())
    network.mos("M", "d", "g", "s", "b", 1e-3, 1e-5, gmb=2e-4, gsub=1e-6)
    network.charges("M", "d", "g", "s", "b", values)
    G, C = network.matrices()
    for matrix in (G, C):
        scale = np.max(np.abs(matrix))
        assert np.max(np.abs(matrix.sum(axis=0))) <= 1e-12 * scale
        assert np.max(np.abs(matrix.sum(axis=1))) <= 1e-12 * scale

    # the body's entries are what the block leaves, with the junctions beside them
    d, g, s, b = (network.index(net) for net in "dgsb")
    assert C[g, b] == near(-(7e-15 - 1e-15 - 5e-15))
    assert C[b, g] == near(-(7e-15 - 3e-15 - 2.5e-15))
    assert C[d, b] == near(-(4e-15 - 3e-15 + 2e-15) - 6e-15)
    assert C[b, s] == near(-(3.5e-15 - 5e-15 + 2e-15) - 8e-15)
    assert C[d, g] == near(-3e-15) and C[g, d] == near(-1e-15)


def test_network_refuses_bad_values_and_unknown_nodes():
    network = Network(grounds=("0",))
    with pytest.raises(StabilityError, match="R1"):
        network.conductance("a", "0", -1e-3, "R1")
    with pytest.raises(StabilityError, match="C1"):
        network.capacitance("a", "0", math.nan, "C1")
    with pytest.raises(StabilityError, match="Mx gmb"):
        network.mos("Mx", "a", "b", "0", "0", 1e-3, 1e-5, gmb="many")
    network.conductance("a", "0", 1e-3)
    with pytest.raises(StabilityError, match="no node out"):
        network.system("out")

    # the series source ties b to a, but c and e float
    network.vccs("b", "0", "a", "0", 1e-3)
    network.conductance("b", "0", 1e-3)
    network.conductance("c", "e", 1e-3)
    with pytest.raises(StabilityError, match="singular"):
        stability.loop_gain(network, [1.0, 10.0], drive="a", output="b")


def test_follower_without_a_path_to_ground_fails_naming_the_case():
    devices = worked_devices()
    for name in ("MFP", "MFN"):
        devices[name].update(gm=0.0, gds=0.0)
    # gp is left with no conductance and no capacitance
    devices["M10"].update(gm=0.0, gds=0.0)
    devices["MOP"] = device(GMP, 1 / ROMOP)
    with pytest.raises(StabilityError, match="floating: the network is singular"):
        stability.analyse(devices, worked_passives(), "floating")


# closed-form two-pole loop
GAIN = 1000.0
P1 = 2 * math.pi * 10e3
P2 = 2 * math.pi * 20e6


def two_pole():
    network = Network(grounds=("0",))
    r1, r2 = 100e3, 10e3
    network.vccs("0", "n1", "in", "0", 1e-3)
    network.conductance("n1", "0", 1 / r1)
    network.capacitance("n1", "0", 1 / (r1 * P1))
    network.vccs("out", "0", "n1", "0", GAIN / (1e-3 * r1 * r2))
    network.conductance("out", "0", 1 / r2)
    network.capacitance("out", "0", 1 / (r2 * P2))
    return network


def exact_two_pole():
    # |T(jw)| = 1 is a quadratic in w^2
    a = 1 / (P1 * P2) ** 2
    b = 1 / P1 ** 2 + 1 / P2 ** 2
    c = 1 - GAIN ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / P1)) - math.degrees(math.atan(omega / P2))
    return omega / (2 * math.pi), margin


def test_two_pole_loop_matches_the_exact_formula():
    network = two_pole()
    result = stability.margins(FREQUENCY, stability.loop_gain(network, FREQUENCY, drive="in"), "two-pole")
    frequency, margin = exact_two_pole()

    assert result.dc_gain_db == pytest.approx(60.0, abs=0.01)
    assert len(result.crossings) == 1
    assert result.unity_gain_frequency == pytest.approx(frequency, rel=0.01)
    assert result.phase_margin == pytest.approx(margin, abs=0.5)
    assert result.phase_margin_frequency == result.unity_gain_frequency
    assert result.gain_margin == math.inf
    assert result.gain_margin_frequency is None
    assert "never reaches -180" in result.note


def test_two_pole_loop_poles_from_scipy():
    poles = stability.poles(two_pole(), drive="in")
    assert len(poles) == 2
    assert np.all(poles.imag == 0)
    assert sorted(poles.real) == [pytest.approx(-P2, rel=1e-3), pytest.approx(-P1, rel=1e-3)]
    assert len(stability.zeros(two_pole(), drive="in", output="out")) == 0


def test_inverted_loop_is_positive_feedback():
    network = two_pole()
    loop = -stability.loop_gain(network, FREQUENCY, drive="in")
    with pytest.raises(StabilityError, match="inverted: .*positive feedback"):
        stability.margins(FREQUENCY, loop, "inverted")


def test_phase_at_the_first_point_just_inside_and_past_a_quarter_turn():
    loop = synthetic([(0, 40), (11, -80)], [(0, -89), (11, -89)])
    assert stability.margins(FREQUENCY, loop, "inside").phase_margin == pytest.approx(91)
    loop = synthetic([(0, 40), (11, -80)], [(0, -91), (11, -91)])
    with pytest.raises(StabilityError, match="past: .*positive feedback"):
        stability.margins(FREQUENCY, loop, "past")


# crossings of 0 dB and -180 degrees
THREE_CROSSINGS = [(0, 40), (6, -10), (7, 10), (8, -10), (11, -70)]


def three_crossings(first, second, third):
    phase = [(0, 0), (4, first), (5.2, first), (6.2, second), (6.8, second), (7.2, third), (7.8, third),
             (11, -250)]
    return synthetic(THREE_CROSSINGS, phase)


@pytest.mark.parametrize("phases, worst", [((-150, -120, -100), 0), ((-100, -120, -150), 2)])
def test_least_phase_margin_of_three_crossings_is_reported(phases, worst):
    result = stability.margins(FREQUENCY, three_crossings(*phases), "three")
    frequencies = [10 ** 4.8, 10 ** 6.5, 10 ** 7.5]

    assert result.crossings == pytest.approx(frequencies, rel=1e-6)
    assert result.phase_margins == pytest.approx([180 + phase for phase in phases], abs=1e-6)
    assert result.unity_gain_frequency == pytest.approx(frequencies[0], rel=1e-6)
    assert result.phase_margin == pytest.approx(30, abs=1e-6)
    assert result.phase_margin_frequency == pytest.approx(frequencies[worst], rel=1e-6)


def two_phase_crossings(first, second):
    magnitude = [(0, 50), (4, 10), (6, -10), (6.8, first), (7.2, first), (7.8, second), (8.2, second), (11, -100)]
    phase = [(0, 0), (5, -90), (6.5, -170), (7.5, -190), (8.5, -170), (11, -170)]
    return synthetic(magnitude, phase)


@pytest.mark.parametrize("gains, worst", [((-8, -15), 7), ((-15, -8), 8)])
def test_least_gain_margin_of_two_phase_crossings_is_reported(gains, worst):
    result = stability.margins(FREQUENCY, two_phase_crossings(*gains), "two")

    assert result.crossings == pytest.approx([1e5], rel=1e-6)
    assert result.phase_crossings == pytest.approx([1e7, 1e8], rel=1e-6)
    assert result.gain_margins == pytest.approx([-gain for gain in gains], abs=1e-6)
    assert result.gain_margin == pytest.approx(8, abs=1e-6)
    assert result.gain_margin_frequency == pytest.approx(10 ** worst, rel=1e-6)
    assert result.note == ""


def test_every_odd_half_turn_is_a_phase_crossing():
    result = stability.margins(FREQUENCY, synthetic([(0, 40), (11, -180)], [(0, 0), (11, -600)]), "turns")
    levels = np.array([180, 540]) / 600 * 11
    assert result.phase_crossings == pytest.approx(10 ** levels, rel=1e-6)
    assert result.gain_margins == pytest.approx(-(40 - 220 / 11 * levels), abs=1e-6)
    assert result.gain_margin == pytest.approx(result.gain_margins[0])


@pytest.mark.parametrize("phase, margin", [(150, -30), (-150, 30), (179, -1), (181, 1)])
def test_phase_risen_past_zero_is_a_margin_within_one_turn(phase, margin):
    loop = synthetic([(0, 40), (5, 10), (6, -10), (11, -70)], [(0, 0), (5.4, phase), (11, phase)])
    result = stability.margins(FREQUENCY, loop, "risen")
    assert result.phase_margin == pytest.approx(margin, abs=1e-6)


def test_phase_rising_through_half_a_turn_is_a_phase_crossing():
    loop = synthetic([(0, 40), (11, -70)], [(0, 0), (11, 270)])
    result = stability.margins(FREQUENCY, loop, "rising")
    assert result.phase_crossings == pytest.approx([10 ** (180 / 270 * 11)], rel=1e-6)
    assert result.gain_margin == pytest.approx(-(40 - 110 / 11 * (180 / 270 * 11)), abs=1e-6)


def test_phase_just_short_of_and_just_past_half_a_turn():
    short = synthetic([(0, 40), (11, -70)], [(0, 0), (7, -179.5), (11, -179.5)])
    result = stability.margins(FREQUENCY, short, "short")
    assert result.gain_margin == math.inf
    assert result.gain_margin_frequency is None
    assert "never reaches -180 degrees" in result.note

    past = synthetic([(0, 40), (11, -70)], [(0, 0), (7, -180.5), (8, -179.5), (11, -179.5)])
    result = stability.margins(FREQUENCY, past, "past")
    assert len(result.phase_crossings) == 2
    assert math.isfinite(result.gain_margin)


def test_loop_gain_just_short_of_and_just_past_0_db():
    with pytest.raises(StabilityError, match="short: loop gain never crosses 0 dB"):
        stability.margins(FREQUENCY, synthetic([(0, 40), (11, 0.1)], [(0, 0), (11, -90)]), "short")

    result = stability.margins(FREQUENCY, synthetic([(0, 40), (11, -0.1)], [(0, 0), (11, -90)]), "past")
    assert len(result.crossings) == 1
    assert result.unity_gain_frequency > 9e10


def test_garbled_loop_gain_fails_naming_the_case():
    loop = three_crossings(-150, -120, -100)
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(StabilityError, match="nan case: loop gain holds 1 values"):
        stability.margins(FREQUENCY, broken, "nan case")
    with pytest.raises(StabilityError, match="falling case: frequency is not a rising"):
        stability.margins(FREQUENCY[::-1], loop, "falling case")
    with pytest.raises(StabilityError, match="short case: .*same length"):
        stability.margins(FREQUENCY, loop[:-1], "short case")


def test_grid_has_a_fixed_count_per_decade():
    assert len(FREQUENCY) == 11 * 200 + 1
    assert FREQUENCY[0] == pytest.approx(1.0)
    assert FREQUENCY[-1] == pytest.approx(1e11)
    assert np.diff(LOG_FREQUENCY) == pytest.approx(np.full(len(FREQUENCY) - 1, 0.005))


# follower
def test_follower_places_each_passive_and_the_broken_gate():
    devices = worked_devices()
    # the drain answers the gate with 6 fF where the gate answers the drain with 2 fF
    devices["M1"] = device(GM1, SMALL_GDS, cgs=1e-15, cgd=2e-15, cgb=4e-15, cdg=6e-15, cdd=6e-15)
    passives = worked_passives(cc1=1e-12, cc2=2e-12, cc1_bottom=10e-15, cc2_bottom=20e-15, cc1_coupling=3e-15,
                               cc2_coupling=5e-15, out_extra=7e-15)
    network = stability.follower(devices, passives)
    G, C, _ = network.system("inn")
    out, x1, x2, y2, tail, inn = (network.index(name) for name in ("out", "x1", "x2", "y2", "t", "inn"))

    assert C[out, x2] == near(-(1e-12 + 3e-15))
    assert C[out, y2] == near(-(2e-12 + 5e-15))
    assert C[x2, x2] == near(1e-12 + 3e-15 + 10e-15)
    assert C[y2, y2] == near(2e-12 + 5e-15 + 20e-15)
    assert C[out, out] == near(CLOAD + 7e-15 + 1e-12 + 3e-15 + 2e-12 + 5e-15)

    # the gate of M1 is inn, on the far side of the break from out; its body is its source, t
    assert C[inn, inn] == near(7e-15)
    assert C[inn, x1] == near(-2e-15)
    assert C[x1, inn] == near(-6e-15)
    assert C[inn, tail] == near(-(1e-15 + 4e-15))
    assert C[tail, inn] == near(-(7e-15 - 6e-15))
    assert C[out, inn] == 0 and C[inn, out] == 0 and G[out, inn] == 0 and G[inn, out] == 0
    assert G[x1, inn] == near(GM1)
    assert G[x2, inn] == 0

    # the resistor of the beta multiplier, from rb to vss, beside MB2's source
    rb = network.index("rb")
    assert G[rb, rb] == near(1 / RB + 4 * DIODE_GM + BIAS_GDS)


def test_every_node_of_the_block_is_a_node_of_the_model():
    network = stability.follower(worked_devices(), worked_passives())
    nets = {net for terminals in circuit.DEVICES.values() for net in terminals[1:]}
    assert set(network.nodes) == nets - {"vdd", "vss", "inp", "st"}
    assert set(circuit.LINES) | {"pa", "nb", "rb", "gp1", "y1", "y2"} <= set(network.nodes)
    assert set(stability.GROUNDS) == {"0", "gnd", "vdd", "vss", "inp"}

    # the model names the tail's gate as the circuit does
    assert stability.FOLLOWER["MT"] == ("t", "vbp", "vdd", "vdd")
    assert set(stability.FOLLOWER) == set(circuit.DEVICES) - {"MS1", "MS2", "MS3"}

    # a diode holds its line with its gm and gds
    G, _, _ = network.system("inn")
    line = network.index("vbp2")
    assert G[line, line] == near(DIODE_GM + 2 * BIAS_GDS)


def test_follower_refuses_missing_and_garbled_inputs():
    devices = worked_devices()
    del devices["M7"]
    with pytest.raises(StabilityError, match="device M7 missing"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["M6"]["gds"] = math.nan
    with pytest.raises(StabilityError, match="M6 gds: nan is not finite"):
        stability.follower(devices, worked_passives())

    # a coupling may be negative, a capacitance of a terminal to itself or a junction may not
    for key in ("cgg", "cdd", "css", "cdb", "csb"):
        devices = worked_devices()
        devices["M9"][key] = -1e-15
        with pytest.raises(StabilityError, match=f"M9 {key}: -1e-15 is negative"):
            stability.follower(devices, worked_passives())
    devices = worked_devices()
    devices["M9"].update(cds=-1e-15, csd=-1e-15, cgs=-1e-15)
    stability.follower(devices, worked_passives())

    for key in ("cdb", "cds", "csg"):
        devices = worked_devices()
        del devices["M4"][key]
        with pytest.raises(StabilityError, match=f"device M4: {key} missing"):
            stability.follower(devices, worked_passives())

    # a device given by the capacitances of terminal pairs, as the model once took it
    devices = worked_devices()
    devices["M4"]["cgb"] = 0.0
    with pytest.raises(StabilityError, match="device M4: no parameter cgb"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["M11"] = device(GM1, SMALL_GDS)
    with pytest.raises(StabilityError, match="no device M11"):
        stability.follower(devices, worked_passives())

    passives = worked_passives()
    del passives["cload"]
    with pytest.raises(StabilityError, match="passive cload missing"):
        stability.follower(worked_devices(), passives)

    devices = worked_devices()
    del devices["MPB3"]
    with pytest.raises(StabilityError, match="device MPB3 missing"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    del devices["M10"]["gsub"]
    with pytest.raises(StabilityError, match="device M10: gsub missing"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["MCVBQ"] = device(0.0, 0.0, cgs=1e-12)
    with pytest.raises(StabilityError, match="no device MCVBQ"):
        stability.follower(devices, worked_passives())

    passives = worked_passives()
    del passives["rb"]
    with pytest.raises(StabilityError, match="passive rb missing"):
        stability.follower(worked_devices(), passives)

    with pytest.raises(StabilityError, match="no node vbp1 to hold"):
        stability.follower(worked_devices(), worked_passives(), held=("vbp1",))


@pytest.mark.parametrize("resistance, fails", [(0.0, True), (-1.0, True), (math.nan, True), (1e-3, False)])
def test_the_resistor_must_be_positive(resistance, fails):
    if fails:
        with pytest.raises(StabilityError, match="rb"):
            stability.follower(worked_devices(), worked_passives(rb=resistance))
    else:
        stability.follower(worked_devices(), worked_passives(rb=resistance))


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.0, False), (1.001, True)])
def test_gsub_is_at_most_gds(factor, fails):
    devices = worked_devices()
    devices["M10"]["gsub"] = factor * devices["M10"]["gds"]
    if fails:
        with pytest.raises(StabilityError, match="M10 gsub: .* is more than gds"):
            stability.follower(devices, worked_passives())
    else:
        stability.follower(devices, worked_passives())

    devices["M10"]["gsub"] = -1e-9
    with pytest.raises(StabilityError, match="M10 gsub: -1e-09 is negative"):
        stability.follower(devices, worked_passives())



# worked example, section IV of the folded-cascode document
def worked(case="worked example", ron=RON, mirror_gate=0.0):
    return stability.analyse(worked_devices(ron, mirror_gate), worked_passives(), case)


def test_worked_example_gain_agrees_with_the_hand_relation():
    assert hand_gain_db() == pytest.approx(79.14, abs=0.01)
    result = worked().margins
    assert result.dc_gain_db == pytest.approx(hand_gain_db(), abs=1.0)
    assert result.crossings


def test_worked_example_gain_follows_ron_by_the_relation():
    change = worked(ron=RON / 2).margins.dc_gain_db - worked().margins.dc_gain_db
    expected = hand_gain_db(RON / 2) - hand_gain_db()
    assert expected == pytest.approx(-10.3, abs=0.1)
    assert change == pytest.approx(expected, abs=1.0)


def test_worked_example_poles_and_summary():
    analysis = worked()
    assert np.all(analysis.poles.real < 0)

    # the load pulls the non-dominant pair below the document's relation, toward the loaded one
    pair = [pole for pole in analysis.poles if pole.imag > 0]
    assert len(pair) == 1
    natural = abs(pair[0]) / (2 * np.pi)
    assert hand.nondominant_pair_loaded(4.0e-3, GMC, C1, CLOAD) < natural < hand.nondominant_pair(4.0e-3, GMC, CC, C1)
    assert "worked example: dc gain 79.19 dB" in analysis.summary
    assert "poles below" in analysis.summary and "zeros below" in analysis.summary


def test_mirror_gate_capacitance_makes_a_doublet():
    gate = 100e-15
    analysis = worked(mirror_gate=gate)
    mirror = GMP / (2 * gate)
    assert np.min(np.abs(analysis.poles + mirror)) < 0.1 * mirror
    assert np.min(np.abs(analysis.zeros + 2 * mirror)) < 0.1 * 2 * mirror
    assert len(worked().poles) == len(analysis.poles) - 1


# the fold node of the output leg must follow inp, so that the follower closes a negative loop
def test_follower_is_negative_feedback():
    result = stability.analyse(worked_devices(), worked_passives(), "as tabled").margins
    assert result.dc_gain_db == pytest.approx(hand_gain_db(), abs=1.0)
    assert stability.FOLLOWER["M2"] == ("x2", "inp", "t", "t")
    assert stability.FOLLOWER["M1"][1] == stability.DRIVE


# a bias line: MPB3 and the gates of M9 and M10 in the first sizing, driven by a small current
def impedance(network, node, frequency, current=1e-9):
    G, C = network.matrices()
    source = np.zeros(len(G))
    source[network.index(node)] = current
    return np.linalg.solve(G + 2j * math.pi * frequency * C, source)[network.index(node)] / current


def test_a_diode_line_has_its_pole_at_its_gm_over_its_gate_load():
    gm, load = 12e-6, 1.4e-12
    network = Network(grounds=("0", "vdd"))
    network.mos("MPB3", "vbp2", "vbp2", "vdd", "vdd", gm=gm, gds=gm / 1000)
    network.capacitance("vbp2", "vdd", load)

    # 12 uS over 2 pi 1.4 pF
    pole = 1.3642e6
    assert gm / (2 * math.pi * load) == pytest.approx(pole, rel=1e-4)
    assert abs(impedance(network, "vbp2", 1.0)) == pytest.approx(1 / gm, rel=0.01)
    corner = brentq(lambda frequency: abs(impedance(network, "vbp2", frequency)) - 1 / (gm * math.sqrt(2)), 1e3, 1e9)
    assert corner == pytest.approx(pole, rel=0.01)
    assert math.degrees(np.angle(impedance(network, "vbp2", pole))) == pytest.approx(-45, abs=0.5)


# impact ionization: M10 and M8 at ss_cold in finding 31
GM10 = 5.55e-4
GDS10 = 4.23e-6
GSUB10 = 0.63e-6
GDS8 = 7.1e-6


def cascode_resistance(gsub, body):
    network = Network(grounds=("0",))
    network.mos("M10", "gp", "0", "y2", body, gm=GM10, gds=GDS10, gsub=gsub)
    network.conductance("y2", "0", GDS8)
    return impedance(network, "gp", 1.0).real


def test_gsub_from_drain_to_body_costs_the_cascode_its_output_resistance():
    without = 1 / GDS10 + 1 / GDS8 + GM10 / (GDS10 * GDS8)
    assert without == pytest.approx(18.86e6, rel=1e-3)
    assert cascode_resistance(0.0, "0") == pytest.approx(without, rel=1e-6)

    # the channel keeps gds less gsub, and gsub vds leaves the drain for the body
    channel = GDS10 - GSUB10
    found = (GDS8 + GM10 + channel) / (GDS8 * channel + GSUB10 * (GDS8 + GM10))
    assert found == pytest.approx(1.490e6, rel=1e-3)
    assert cascode_resistance(GSUB10, "0") == pytest.approx(found, rel=1e-6)

    # with the body at the source, gsub is only a part of gds
    assert cascode_resistance(GSUB10, "y2") == pytest.approx(without, rel=1e-6)


def test_gsub_of_the_output_cascode_lowers_the_gain_by_the_relation():
    gds = 1 / ROP
    # gsub (gds + gm) = gds (gds - gsub) halves the cascode's resistance
    gsub = gds * gds / (2 * gds + GMP)
    devices = worked_devices()
    devices["M10"]["gsub"] = gsub
    change = (stability.analyse(devices, worked_passives(), "gsub").margins.dc_gain_db
              - worked().margins.dc_gain_db)

    def gain(rocas_p):
        return hand.decibels(hand.dc_gain(GM1, hand.cascode_resistance(GMN, RON), rocas_p, gm_on=GMN, gm_op=GMP,
                                          ro_on=ROMON, ro_op=ROMOP))

    cascode = 1 / gds + 1 / gds + GMP / gds ** 2
    expected = gain(cascode / 2) - gain(cascode)
    assert expected == pytest.approx(-1.84, abs=0.01)
    assert change == pytest.approx(expected, abs=0.05)


# the devices of the committed sizing each simulated alone at ff_hot, as icepole check causes printed them, with
# the schematic's passives; write.py beside them makes them again from a build
def ff_hot_case():
    case = json.loads((CASES / "ff_hot.json").read_text())
    path = CASES / "ff_hot.txt"
    printed = isolated.parse(path.read_text(), str(path))
    return {name: isolated.totals(printed[name]) for name in circuit.DEVICES}, case


def ff_hot():
    figures, case = ff_hot_case()
    return causes.alone_small_signal(figures), case["passives"]


# the model takes the loop as the loop bench does, so that the devices' own charge matrices give causes' charges step
# and the bench back
def test_the_model_of_simulated_devices_gives_the_charges_step_and_the_bench():
    figures, case = ff_hot_case()
    passives = case["passives"]
    terminals = {name: causes.WHOLE[name] for name in stability.FOLLOWER}
    network = causes.charge_network(figures, terminals, causes.WHOLE_GROUNDS, passives, passives["rb"],
                                    substrate=True)
    charges = causes.network_margins(network, "ff_hot")
    result = stability.analyse(causes.alone_small_signal(figures), passives, "ff_hot").margins

    assert charges.phase_margin == pytest.approx(case["charges"]["phase_margin"], abs=1e-6)
    assert charges.unity_gain_frequency / 1e6 == pytest.approx(case["charges"]["unity_gain_frequency"], rel=1e-6)
    assert result.phase_margin == pytest.approx(charges.phase_margin, abs=0.2)
    assert result.unity_gain_frequency == pytest.approx(charges.unity_gain_frequency, rel=0.01)
    assert result.gain_margin == pytest.approx(charges.gain_margin, abs=0.2)
    assert result.dc_gain_db == pytest.approx(charges.dc_gain_db, abs=0.01)
    assert result.phase_margin == pytest.approx(case["bench"]["phase_margin"], abs=0.2)
    assert result.unity_gain_frequency / 1e6 == pytest.approx(case["bench"]["unity_gain_frequency"], rel=0.01)


def test_held_lines_give_the_margin_of_a_network_built_with_them_held():
    devices, passives = ff_hot()
    costs = stability.line_costs(devices, passives, "ff_hot")
    free = stability.analyse(devices, passives, "ff_hot").margins.phase_margin
    for line in circuit.LINES:
        network = stability.follower(devices, passives, held=(line,))
        held = stability.margins(FREQUENCY, stability.loop_gain(network, FREQUENCY), line).phase_margin
        assert costs[line] == pytest.approx(held - free, abs=1e-6), line


def test_a_bypass_device_lowers_the_cost_of_its_line():
    devices, passives = ff_hot()
    costs = {None: stability.line_costs(devices, passives, "ff_hot")}
    # the 20/20 um MOS capacitor and the 20 pF capacitor of finding 29
    for capacitance in (1.2e-12, 20e-12):
        devices["MCVBP2"] = device(0.0, 0.0, cgs=capacitance)
        costs[capacitance] = stability.line_costs(devices, passives, "ff_hot")
    # the network that gives the bench back charges vbp2 5.9 degrees here
    assert costs[None]["vbp2"] == pytest.approx(5.9, abs=0.1)
    assert costs[None]["vbp2"] > costs[1.2e-12]["vbp2"] > costs[20e-12]["vbp2"]
    assert costs[20e-12]["vbp2"] < 0.5


def vbn2_costly(devices):
    # a bypass holds vbp2, and 0.2 pF from vbn2 to the drains of M5 and M6 makes vbn2 the line that costs margin
    devices["MCVBP2"] = device(0.0, 0.0, cgs=1e-9)
    for name in ("M5", "M6"):
        for key in ("cgg", "cgd", "cdg", "cdd"):
            devices[name][key] += 0.2e-12


@pytest.mark.parametrize("costly, cheap", [("vbp2", "vnf"), ("vbn2", "vbp2")])
@pytest.mark.parametrize("order", [1, -1])
def test_line_costs_pick_up_the_costly_line(costly, cheap, order):
    devices, passives = ff_hot()
    if costly == "vbn2":
        vbn2_costly(devices)
    costs = stability.line_costs(devices, passives, "ff_hot", lines=(costly, cheap)[::order])
    assert list(costs) == list((costly, cheap)[::order])
    assert costs[costly] > 2
    assert costs[cheap] < 0.5
    assert max(costs, key=costs.get) == costly
    every = stability.line_costs(devices, passives, "ff_hot")
    assert costs == pytest.approx({line: every[line] for line in costs}, abs=1e-9)


def test_a_line_cost_that_cannot_be_found_names_the_line():
    devices, passives = ff_hot()
    with pytest.raises(StabilityError, match="no node vbp1"):
        stability.line_costs(devices, passives, "ff_hot", lines=("vbp1",))


# the circuit's side: sizes, device points and small-signal figures from hand-built tables
CHARGE_POINT = dict(cgg_w=2e-15, cgd_w=5e-16, cgs_w=1.2e-15, cdg_w=7e-16, cdd_w=8e-16, cds_w=-3e-16, csg_w=1.1e-15,
                    csd_w=-1e-17, css_w=1.5e-15)
TABLE_POINT = dict(id_w=2e-6, gm_id=10.0, gm_gds=100.0, ft=1e9, vth=0.8, vdsat=0.15, gmb_id=2.0, isub_id=0.05,
                   gsub_gds=0.2) | CHARGE_POINT
# junction capacitance per um2 of area and per um of perimeter
JUNCTION = (1e-15, 1e-16)


class HandTables:
    """the same figures at every bias, with a record of the bias asked for"""

    def __init__(self, missing=()):
        self.values = {key: value for key, value in TABLE_POINT.items() if key not in missing}
        self.asked = []

    def point(self, kind, corner, temp, l, vgs, vds, vsb=0.0):
        self.asked.append((kind, l, vgs, vds, vsb))
        return dict(self.values)

    def junction(self, kind, corner, temp, vr):
        return JUNCTION


ENVIRONMENT = SimpleNamespace(name="tt", process="tt", temp=27.0, vdd=3.3, vcm=1.65)
NODES = {net: 1.0 for terminals in circuit.DEVICES.values() for net in terminals[1:]} | {"vdd": 3.3, "vss": 0.0,
                                                                                       "vbp2": 1.6, "vbn2": 1.2}


def sizes(**extra):
    devices = {name: circuit.Size(10.0, 1.0, 2) for name in circuit.DEVICES} | extra
    return circuit.Sizes(devices, circuit.Capacitor(20.0, 20.0, 1), circuit.Resistor(1.0, 100.0))


def test_sizes_take_bypass_devices_beside_the_required():
    found = sizes(MCVBP2=circuit.Size(20.0, 20.0, 4), MCVBN1=circuit.Size(20.0, 20.0, 4))
    assert set(found.devices) == set(circuit.DEVICES) | {"MCVBP2", "MCVBN1"}
    assert set(circuit.BYPASS) == {"MCVBP", "MCVBN", "MCVBN1", "MCVBN2", "MCVBP2", "MCVPF", "MCVNF"}
    for name, (kind, drain, gate, source, body) in circuit.BYPASS.items():
        rail = "vdd" if kind == circuit.PFET else "vss"
        assert (drain, source, body) == (rail, rail, rail), name
        assert gate in circuit.LINES and name == "MC" + gate.upper()
    assert not set(circuit.BYPASS) & set(circuit.SUPPLY)


def test_sizes_refuse_an_unknown_bypass_name_and_a_missing_device():
    with pytest.raises(CircuitError, match="unknown MCVBP1"):
        sizes(MCVBP1=circuit.Size(20.0, 20.0, 4))
    devices = dict(sizes().devices)
    del devices["M7"]
    with pytest.raises(CircuitError, match="missing M7, unknown none"):
        circuit.Sizes(devices, circuit.Capacitor(20.0, 20.0, 1), circuit.Resistor(1.0, 100.0))


def test_a_point_carries_isub_and_gsub_of_its_drain():
    tables = HandTables()
    solver = circuit.Solver(tables, None, sizes(), ENVIRONMENT)
    point = solver.point("M10", NODES)
    current = 2e-6 * 10.0
    assert point.id == pytest.approx(current)
    assert point.isub == pytest.approx(0.05 * current)
    assert point.gds == pytest.approx(10.0 * current / 100.0)
    assert point.gsub == pytest.approx(0.2 * point.gds)


def test_a_point_carries_the_charge_block_and_the_model_its_junctions():
    tables = HandTables()
    solver = circuit.Solver(tables, None, sizes(), ENVIRONMENT)
    points = {name: solver.point(name, NODES) for name in circuit.DEVICES}
    for key, value in CHARGE_POINT.items():
        assert getattr(points["M10"], key[:-2]) == near(value * 10.0), key

    op = circuit.OperatingPoint(ENVIRONMENT, NODES, points, {}, 1e4, 0.0)
    values = circuit.small_signal(tables, sizes(), op)["M10"]
    assert set(values) == set(stability.PARAMETERS)
    for key, value in CHARGE_POINT.items():
        assert values[key[:-2]] == near(value * 10.0), key
    # two fingers of 5 um, one drain and two sources 0.29 um long
    assert values["cdb"] == near(JUNCTION[0] * 5 * 0.29 + JUNCTION[1] * 2 * (5 + 0.29))
    assert values["csb"] == near(JUNCTION[0] * 10 * 0.29 + JUNCTION[1] * 4 * (5 + 0.29))


@pytest.mark.parametrize("missing", list(CHARGE_POINT))
def test_tables_without_the_charge_matrix_fail(missing):
    solver = circuit.Solver(HandTables(missing=(missing,)), None, sizes(), ENVIRONMENT)
    with pytest.raises(CircuitError, match=f"tt: the {circuit.PFET} tables hold no {missing}, so they were made "
                                           "before the charge matrix was characterised"):
        solver.point("M10", NODES)


def test_a_bypass_device_is_read_at_the_least_vds_and_carries_only_its_gate():
    tables = HandTables()
    found = sizes(MCVBP2=circuit.Size(20.0, 20.0, 4))
    solver = circuit.Solver(tables, None, found, ENVIRONMENT)
    point = solver.point("MCVBP2", NODES)
    assert tables.asked == [(circuit.PFET, 20.0, pytest.approx(1.7), 0.1, 0.0)]
    assert point.vds == 0.0 and point.cgg == pytest.approx(2e-15 * 20.0)

    points = {name: solver.point(name, NODES) for name in circuit.DEVICES} | {"MCVBP2": point}
    op = circuit.OperatingPoint(ENVIRONMENT, NODES, points, {}, 1e4, 0.0)
    devices = circuit.small_signal(tables, found, op)
    assert set(devices) == set(stability.FOLLOWER) | {"MCVBP2"}
    assert devices["MCVBP2"] == {"gm": 0.0, "gds": 0.0, "gsub": 0.0, "gmb": 0.0, "cdb": 0.0, "csb": 0.0,
                                 **{key[:-2]: value * 20.0 for key, value in CHARGE_POINT.items()}}
    assert devices["M10"]["gsub"] == pytest.approx(points["M10"].gsub)

    # its gate capacitance lands between the line and vdd
    network = stability.follower(devices, worked_passives())
    _, C, _ = network.system("inn")
    line = network.index("vbp2")
    without = stability.follower({name: values for name, values in devices.items() if name != "MCVBP2"},
                                 worked_passives()).system("inn")[1]
    assert C[line, line] - without[line, line] == near(point.cgg)


def test_the_supply_takes_the_isub_of_pmos_bodies_at_vdd_and_no_bypass_device():
    found = sizes(MCVBP2=circuit.Size(20.0, 20.0, 4), MCVPF=circuit.Size(20.0, 20.0, 4))
    solver = circuit.Solver(HandTables(), None, found, ENVIRONMENT)
    points = {name: solver.point(name, NODES) for name in found.devices}
    op = circuit.OperatingPoint(ENVIRONMENT, NODES, points, {}, 1e4, 0.0)
    # twelve supply devices, and MFPR, M9, M10, MFP1 and MFP, whose body is vdd and source is not
    current = 2e-6 * 10.0
    assert len(circuit.SUPPLY) == 12
    assert op.supply == pytest.approx(12 * current + 5 * 0.05 * current)


def test_a_bypass_device_without_a_point_is_an_error():
    tables = HandTables()
    found = sizes(MCVBN2=circuit.Size(20.0, 20.0, 4))
    solver = circuit.Solver(tables, None, found, ENVIRONMENT)
    points = {name: solver.point(name, NODES) for name in circuit.DEVICES}
    op = circuit.OperatingPoint(ENVIRONMENT, NODES, points, {}, 1e4, 0.0)
    with pytest.raises(CircuitError, match="no operating point of MCVBN2"):
        circuit.small_signal(tables, found, op)


@pytest.mark.parametrize("missing", ["isub_id", "gsub_gds"])
def test_tables_without_the_substrate_current_fail(missing):
    solver = circuit.Solver(HandTables(missing=(missing,)), None, sizes(), ENVIRONMENT)
    with pytest.raises(CircuitError, match=f"hold no {missing}"):
        solver.point("M10", NODES)
    # the solver stops on them before its search for the reference current
    with pytest.raises(CircuitError, match=f"hold no {missing}"):
        solver.solve()


# the committed sizing on the tables of build/tables
@pytest.fixture(scope="module")
def model(sizing):
    return Model(sizing, ROOT / "build" / "tables")


def test_bypass_devices_leave_the_operating_point_alone_and_hold_their_lines(model):
    bare = {name: size for name, size in model.sizes.devices.items() if name not in circuit.BYPASS}
    unbypassed = circuit.Sizes(bare, model.sizes.cc, model.sizes.rb, model.sizes.pair_rows)
    plain = circuit.operating_point(model.tables, model.passives, unbypassed, model.environment("ff_hot"))
    devices = bare | {name: circuit.Size(100.0, 4.0, 20) for name in circuit.BYPASS}
    bypassed = circuit.Sizes(devices, model.sizes.cc, model.sizes.rb, model.sizes.pair_rows)
    held = circuit.operating_point(model.tables, model.passives, bypassed, plain.environment)
    assert held.nodes == plain.nodes
    assert held.currents == plain.currents
    assert set(held.points) == set(circuit.DEVICES) | set(circuit.BYPASS)
    assert held.points["MCVBP2"].cgg > 0.5e-12

    costs = circuit.line_costs(model.tables, model.passives, unbypassed, plain)
    lower = circuit.line_costs(model.tables, model.passives, bypassed, held)
    assert costs["vbp2"] > 0.5
    assert lower["vbp2"] < costs["vbp2"]
