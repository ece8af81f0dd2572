import math

import numpy as np
import pytest

from icepole import hand, stability
from icepole.stability import Network, StabilityError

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


def device(gm, gds, **capacitances):
    values = dict(gm=gm, gds=gds, gmb=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0)
    values.update(capacitances)
    return values


def worked_devices(ron=RON, mirror_gate=0.0):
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
                  cc2_coupling=0.0)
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
    network.mos("M", "d", "g", "0", "0", gm=1e-3, gds=1e-5, cgs=2e-15, cgd=1e-15, cdb=3e-15)
    G, C, b = network.system("g")
    gate, drain = network.index("g"), network.index("d")
    assert G[drain, gate] == near(1e-3)
    assert G[drain, drain] == near(1e-5)
    assert G[gate, drain] == 0
    assert C[gate, gate] == near(3e-15)
    assert C[gate, drain] == near(-1e-15)
    assert C[drain, drain] == near(4e-15)
    assert np.count_nonzero(b) == 1

    # -v(d)/v(g) is +gm/gds at DC
    loop = stability.loop_gain(network, [1.0], drive="g", output="d")
    assert loop[0] == pytest.approx(100, rel=1e-6)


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

    network.vccs("b", "c", "a", "0", 1e-3)
    network.conductance("b", "c", 1e-3)
    with pytest.raises(StabilityError, match="singular"):
        stability.loop_gain(network, [1.0, 10.0], drive="a", output="b")


def test_follower_without_a_path_to_ground_fails_naming_the_case():
    devices = worked_devices()
    for name in ("MFP", "MFN"):
        devices[name].update(gm=0.0, gds=0.0)
    # gp is left with no conductance and no capacitance
    devices["M10"].update(gm=0.0, gds=0.0)
    devices["MOP"].update(cgs=0.0)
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
    devices["M1"] = device(GM1, SMALL_GDS, cgs=1e-15, cgd=2e-15, cgb=4e-15)
    passives = worked_passives(cc1=1e-12, cc2=2e-12, cc1_bottom=10e-15, cc2_bottom=20e-15, cc1_coupling=3e-15,
                               cc2_coupling=5e-15, out_extra=7e-15)
    network = stability.follower(devices, passives)
    G, C, _ = network.system("inn")
    out, x1, x2, y2, tail, inn = (network.index(name) for name in ("out", "x1", "x2", "y2", "t", "inn"))

    assert C[out, x2] == near(-(1e-12 + 3e-15))
    assert C[out, y2] == near(-(2e-12 + 5e-15))
    assert C[x2, x2] == near(1e-12 + 3e-15 + 10e-15)
    assert C[y2, y2] == near(2e-12 + 5e-15 + 20e-15)
    assert C[out, x1] == near(-2e-15)
    assert C[out, tail] == near(-(1e-15 + 4e-15))
    assert C[out, out] == near(CLOAD + 7e-15 + 1e-12 + 3e-15 + 2e-12 + 5e-15 + 1e-15 + 2e-15 + 4e-15)
    assert not np.any(C[inn, :]) and not np.any(C[:, inn])
    assert G[x1, inn] == near(GM1)
    assert G[x2, inn] == 0


def test_follower_refuses_missing_and_garbled_inputs():
    devices = worked_devices()
    del devices["M7"]
    with pytest.raises(StabilityError, match="device M7 missing"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["M6"]["gds"] = math.nan
    with pytest.raises(StabilityError, match="M6 gds: nan is not finite"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["M9"]["cgs"] = -1e-15
    with pytest.raises(StabilityError, match="M9 cgs: -1e-15 is negative"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    del devices["M4"]["cdb"]
    with pytest.raises(StabilityError, match="device M4: cdb missing"):
        stability.follower(devices, worked_passives())

    devices = worked_devices()
    devices["M11"] = device(GM1, SMALL_GDS)
    with pytest.raises(StabilityError, match="no device M11"):
        stability.follower(devices, worked_passives())

    passives = worked_passives()
    del passives["cload"]
    with pytest.raises(StabilityError, match="passive cload missing"):
        stability.follower(worked_devices(), passives)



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
