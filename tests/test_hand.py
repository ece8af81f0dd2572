import math

from pathlib import Path

import pytest

from icepole import hand
from icepole.tables import Tables

ROOT = Path(__file__).resolve().parents[1]

EXAMPLE = dict(gm1=2.4e-3, gmn=2.4e-3, ron=17.5e3, gmp=2.0e-3, rop=34e3, romon=2.33e3, romop=4.53e3)


def gain(gm1, gmn, ron, gmp, rop, romon, romop):
    rocas_n = hand.cascode_resistance(gmn, ron)
    rocas_p = hand.cascode_resistance(gmp, rop)
    return hand.dc_gain(gm1, rocas_n, rocas_p, gmn, gmp, romon, romop)


def test_worked_example_gain_is_the_documents():
    assert hand.decibels(gain(**EXAMPLE)) == pytest.approx(79.2, abs=0.5)


# Rocas_n 735 k, Rocas_p 2312 k, R1 557.7 k, R2 1538.6 ohm, so 2.4m x 557.7k x 4.4m x 1538.6
def test_worked_example_gain_by_hand():
    assert gain(**EXAMPLE) == pytest.approx(9061.6, rel=1e-4)


def test_halved_inputs_move_the_gain_by_the_relation():
    base = hand.decibels(gain(**EXAMPLE))
    assert hand.decibels(gain(**dict(EXAMPLE, gm1=1.2e-3))) - base == pytest.approx(-6.021, abs=0.01)

    # ron halved: Rocas_n 183.75 k, R1 170.22 k against 557.7 k
    assert hand.decibels(gain(**dict(EXAMPLE, ron=8.75e3))) - base == pytest.approx(-10.307, abs=0.01)

    # romon halved: R2 926.7 ohm against 1538.6 ohm
    assert hand.decibels(gain(**dict(EXAMPLE, romon=1.165e3))) - base == pytest.approx(-4.404, abs=0.01)


def test_swapped_inputs_move_the_gain_by_the_relation():
    base = hand.decibels(gain(**EXAMPLE))

    # ron and rop swapped: Rocas_n 2774.4 k, Rocas_p 612.5 k, R1 501.7 k
    swapped = dict(EXAMPLE, ron=EXAMPLE["rop"], rop=EXAMPLE["ron"])
    assert hand.decibels(gain(**swapped)) - base == pytest.approx(-0.919, abs=0.01)

    # the output devices' resistances only meet in parallel
    swapped = dict(EXAMPLE, romon=EXAMPLE["romop"], romop=EXAMPLE["romon"])
    assert hand.decibels(gain(**swapped)) == pytest.approx(base, abs=1e-9)


def test_cascode_resistance_takes_its_source():
    assert hand.cascode_resistance(1e-3, 20e3) == pytest.approx(400e3)
    assert hand.cascode_resistance(1e-3, 20e3, ro_source=50e3) == pytest.approx(1e6)


def test_example_poles_are_printed_not_gated():
    figures = hand.worked_example()
    assert figures["cc"] == pytest.approx(727.9e-15, rel=1e-3)
    assert figures["fp1"] == pytest.approx(63.7e3, rel=0.01)
    assert figures["fp23"] == pytest.approx(1.719e9, rel=0.01)
    assert figures["fp23_loaded"] == pytest.approx(656.0e6, rel=0.01)
    print("\n".join(hand.example_lines()))


def test_bandwidth_and_slew():
    assert hand.unity_gain_frequency(2 * math.pi * 1e-3, 1e-12) == pytest.approx(1e9)
    assert hand.slew_rate(30e-6, 3e-12) == pytest.approx(10e6)
    assert hand.nondominant_pair_loaded(4e-3, 2.4e-3, 113e-15, 5e-12) < hand.nondominant_pair(4e-3, 2.4e-3, 728e-15, 113e-15)


PAIR = hand.Device(gm=300e-6, area=640, gamma=0.5, flicker_k=2.5e-10, flicker_af=0.88, avt=16.9e-3)
SINK = hand.Device(gm=120e-6, area=400, gamma=1.0, flicker_k=8e-10, flicker_af=0.90, avt=11.8e-3)
MIRROR = hand.Device(gm=80e-6, area=300, gamma=0.5, flicker_k=2.5e-10, flicker_af=0.88, avt=16.9e-3)


# at 100 kHz and 27 C, kT = 4.14402e-21 J, weights (gm/gm1)^2 of 0.16 and 0.071111
#   pair thermal    4 kT 0.5 / 300u                        = 2.76268e-17
#   sink thermal    4 kT 1.0 / 120u x 0.16                 = 2.21014e-17
#   mirror thermal  4 kT 0.5 / 80u x 0.071111              = 7.36714e-18
#   pair flicker    2.5e-10 / 640e3 x 0.01^0.88            = 6.78828e-18
#   sink flicker    8e-10 / 400e3 x 0.01^0.90 x 0.16       = 5.07166e-18
#   mirror flicker  2.5e-10 / 300e3 x 0.01^0.88 x 0.071111 = 1.02981e-18
# two of each: 2 x 6.99853e-17 = 1.39971e-16 V2/Hz, or 11.8309 nV/rtHz
def test_input_noise_by_hand():
    density, terms = hand.input_noise(PAIR, SINK, MIRROR, 1e5, 27)
    assert density == pytest.approx(11.8309e-9, rel=1e-4)
    assert terms["mirror flicker"] == pytest.approx(2 * 1.02981e-18, rel=1e-4)
    assert terms["sink thermal"] == pytest.approx(2 * 2.21014e-17, rel=1e-4)
    assert len(terms) == 6


# flicker at 1 kHz with the exponent, not 1/f: the pair's term is 10^(0.12 x 2) = 1.738 times a 1/f guess at 100 kHz
def test_flicker_takes_the_exponent():
    _, flicker = hand.gate_noise(PAIR, 1e5, 27)
    assert flicker == pytest.approx(2.5e-10 / 640e3 * 1e-2 ** 0.88, rel=1e-6)
    assert flicker / (2.5e-10 / 640e3 * 1e-2) == pytest.approx(1.738, rel=1e-3)


# pair 16.9m / sqrt(640) = 0.66804 mV; sink 0.4 x 11.8m / 20 = 0.23600 mV;
# mirror 0.26667 x 16.9m / sqrt(300) = 0.26019 mV; root sum of squares 0.75477 mV
def test_offset_sigma_by_hand():
    sigma, terms = hand.offset_sigma(PAIR, SINK, MIRROR)
    assert sigma == pytest.approx(0.75477e-3, rel=1e-4)
    assert math.sqrt(terms["sink"]) == pytest.approx(0.23600e-3, rel=1e-4)
    assert math.sqrt(terms["mirror"]) == pytest.approx(0.26019e-3, rel=1e-4)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "garbled", None])
def test_bad_inputs_fail(value):
    with pytest.raises(hand.HandError):
        hand.unity_gain_frequency(value, 1e-12)
    with pytest.raises(hand.HandError):
        hand.input_noise(hand.Device(gm=value, area=640), SINK, MIRROR, 1e5, 27)
    with pytest.raises(hand.HandError):
        hand.offset_sigma(PAIR, hand.Device(gm=1e-4, area=400, avt=value), MIRROR)


def test_device_without_its_noise_or_mismatch_figures_fails():
    with pytest.raises(hand.HandError, match="gamma"):
        hand.input_noise(PAIR, hand.Device(gm=120e-6, area=400, flicker_k=8e-10, flicker_af=0.9), MIRROR, 1e5, 27)
    with pytest.raises(hand.HandError, match="flicker_af"):
        hand.gate_noise(hand.Device(gm=120e-6, area=400, gamma=1.0, flicker_k=8e-10), 1e5, 27)
    with pytest.raises(hand.HandError, match="mirror avt"):
        hand.offset_sigma(PAIR, SINK, hand.Device(gm=80e-6, area=300))


def test_from_tables_reads_noise_and_mismatch():
    tables = Tables(ROOT / "build" / "tables")
    device = hand.from_tables(tables, "pfet_g5v0d10v5", "tt", 27, 1.0, 10.0, 300e-6, 640)
    assert device.area == pytest.approx(640)
    assert 0.2 < device.gamma < 1.0
    assert 0.8 < device.flicker_af < 1.0
    assert device.avt == pytest.approx(tables.mismatch("pfet_g5v0d10v5", 1.0))
