import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from icepole import characterise, schema
from icepole.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = Path(os.environ.get("ICEPOLE_TABLES", ROOT / "build" / "tables"))
CASES = ROOT / "tests" / "cases" / "tables"
KINDS = list(schema.KINDS)

SMALL = dict(l=1.0, vgs=1.3, vds=1.65, vsb=0.6)
BETWEEN = dict(l=1.0, vgs=1.6, vds=1.65, vsb=1.3)
STARTUP = dict(vgs=3.3, vds=2.9)
NOISE_L = 2.0
NOISE_GM_ID = 10.0
JUNCTION_VR = 1.0
OMEGA = 2 * math.pi * 1e6
KT = characterise.BOLTZMANN * 300.15
TERMINAL = dict(kind="pfet_g5v0d10v5", corner="ss", temp=-40, l=2.0, vgs=1.6, vds=1.0)


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


def printed(stdout):
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+\d.e]+)$", stdout, re.MULTILINE):
        values.setdefault(name, []).append(float(value))
    return values


# four fingers of the unit, twice the tables' device
def wide(kind):
    return 4 * characterise.UNIT[kind]


@pytest.fixture(scope="module", params=KINDS)
def second(request, tables, tmp_path_factory):
    kind = request.param
    sign = schema.KINDS[kind]
    noise_vgs = tables.vgs_at(kind, "tt", 27, NOISE_L, NOISE_GM_ID, 1.65, 0.0)
    deck = (CASES / "second.sp").read_text().format(
        kind=kind, models=characterise.models(), wide=f"{wide(kind):g}", width=f"{characterise.width(kind):g}",
        vga=sign * SMALL["vgs"], vda=sign * SMALL["vds"], vba=-sign * SMALL["vsb"],
        vgb=sign * noise_vgs, vdb=sign * 1.65, vdj=sign * JUNCTION_VR,
        vgd=sign * BETWEEN["vgs"], vdd=sign * BETWEEN["vds"], vbd=-sign * BETWEEN["vsb"],
        vge=sign * STARTUP["vgs"], vde=sign * STARTUP["vds"])
    folder = characterise.run_ngspice(tmp_path_factory.mktemp(kind) / "second", deck)
    values = printed((folder / "ngspice.log").read_text())
    return kind, values


# terminal currents of a device twice as wide, read from the op and from ac runs at 1 MHz
def test_small_signal_point_matches_a_second_simulation(second, tables):
    kind, values = second
    sign = schema.KINDS[kind]
    table = tables.point(kind, "tt", 27, **SMALL)
    width = wide(kind)
    current = -sign * values["i(vda)"][0]
    gm = -values["real(i(vda))"][0]
    gds = -values["real(i(vda))"][1]
    gmb = -values["real(i(vda))"][2]
    cgg = -values["imag(i(vga))"][0] / OMEGA
    cgd = values["imag(i(vga))"][1] / OMEGA
    cdd = -values["imag(i(vda))"][1] / OMEGA
    css = -values["imag(i(vsa))"][0] / OMEGA
    measured = {
        "id_w": current / width, "gm_id": gm / current, "gm_gds": gm / gds, "ft": gm / (2 * math.pi * cgg),
        "cgg_w": cgg / width, "cgd_w": cgd / width, "cdd_w": cdd / width, "css_w": css / width,
        "gmb_id": gmb / current,
        "vth": abs(values[f"@m.xa.msky130_fd_pr__{kind}[vth]"][0]),
        "vdsat": abs(values[f"@m.xa.msky130_fd_pr__{kind}[vdsat]"][0]),
    }
    assert current > 0
    for name in ("id_w", "gm_id"):
        assert measured[name] == pytest.approx(table[name], rel=0.02), name
    for name in ("gm_gds", "ft", "cgg_w", "cgd_w", "cdd_w", "css_w", "gmb_id", "vth", "vdsat"):
        assert measured[name] == pytest.approx(table[name], rel=0.03), name


# the floating-source devices sit near a vsb of 1.3 V, between two grid values
def test_lookup_between_grid_values_of_vsb_matches_a_second_simulation(second, tables):
    kind, values = second
    sign = schema.KINDS[kind]
    table = tables.point(kind, "tt", 27, **BETWEEN)
    current = -sign * values["i(vdd)"][0]
    gm = values[f"@m.xd.msky130_fd_pr__{kind}[gm]"][0]
    assert current / wide(kind) == pytest.approx(table["id_w"], rel=0.02)
    assert gm / current == pytest.approx(table["gm_id"], rel=0.02)


# the start-up pull-up, longer than the tables' lengths, between the vds grid values 2.5 and 3.3 V
def test_startup_device_matches_a_second_simulation(second, tables):
    kind, values = second
    sign = schema.KINDS[kind]
    current, size = tables.startup(kind, "tt", 27, **STARTUP)
    assert size == (0.42, 20.0)
    assert -sign * values["i(vde)"][0] == pytest.approx(current, rel=0.02)


def test_noise_point_matches_a_second_simulation(second, tables):
    kind, values = second
    sign = schema.KINDS[kind]
    current = -sign * values["i(vsb)"][0]
    gm = values[f"@m.xb.msky130_fd_pr__{kind}[gm]"][0]
    assert gm / current == pytest.approx(NOISE_GM_ID, rel=0.02)
    fit = tables.noise(kind, "tt", 27, NOISE_L, gm / current)
    area = wide(kind) * NOISE_L
    spectrum = values["inoise_spectrum[0]"] + values["inoise_spectrum[20]"] + values["inoise_spectrum[40]"]
    for frequency, density in zip((10.0, 1e3, 1e5), spectrum):
        flicker = fit["flicker_k"] / (area * characterise.FLICKER_AT) * (characterise.FLICKER_AT / frequency) ** fit["flicker_af"]
        thermal = 4 * KT * fit["gamma"] / gm
        assert density ** 2 == pytest.approx(flicker + thermal, rel=0.05), frequency


def test_junction_capacitance_matches_a_second_simulation(second, tables):
    kind, values = second
    area, perimeter = tables.junction(kind, "tt", 27, JUNCTION_VR)
    base, wider, longer = (-values[f"imag(i(vj{index}))"][0] / OMEGA for index in (1, 2, 3))
    assert (wider - base) / 20.0 == pytest.approx(area, rel=0.02)
    assert (longer - base) / 40.0 == pytest.approx(perimeter, rel=0.02)


# a device held off at twice the width, drain of 12 um2 and 80 um: gate edge and overlap from cdd_w, the rest
# from the junction table with the gate edge taken out of the perimeter
def test_drain_capacitance_of_another_width_adds_up_from_the_tables(second, tables):
    kind, values = second
    area, perimeter = tables.junction(kind, "tt", 27, JUNCTION_VR)
    edge = tables.point(kind, "tt", 27, l=1.0, vgs=0.0, vds=JUNCTION_VR, vsb=0.0)["cdd_w"] * wide(kind)
    predicted = edge + area * 12.0 + perimeter * (80.0 - wide(kind))
    measured = -values["imag(i(vj4))"][0] / OMEGA
    assert measured == pytest.approx(predicted, rel=0.05)
    assert min(edge, area * 12.0, perimeter * 60.0) > 0.1 * predicted


# a pfet cascode at the ss corners carries isub, whose slope the terminal gds holds; the tables take it over a
# forward step of 1 mV, the deck over a central step of 2 mV
def test_terminal_gds_with_isub_matches_a_difference_of_the_drain_current(tables, tmp_path):
    kind, corner, temp = TERMINAL["kind"], TERMINAL["corner"], TERMINAL["temp"]
    sign, length, vds = schema.KINDS[kind], TERMINAL["l"], TERMINAL["vds"]
    deck = (CASES / "terminal.sp").read_text().format(
        kind=kind, corner=corner, temp=temp, models=characterise.models(), wide=f"{wide(kind):g}",
        length=f"{length:g}", vg=sign * TERMINAL["vgs"], vd=sign * vds, low=f"{sign * (vds - 0.001):g}",
        high=f"{sign * (vds + 0.001):g}", step=f"{sign * 0.001:g}", span=0.002)
    folder = characterise.run_ngspice(tmp_path / "terminal", deck)
    values = {name: value[0] for name, value in printed((folder / "ngspice.log").read_text()).items()}
    table = tables.point(kind, corner, temp, length, TERMINAL["vgs"], vds)
    gds = table["gm_id"] * table["id_w"] / table["gm_gds"]
    assert values["points"] == 3
    assert values["current"] / wide(kind) == pytest.approx(table["id_w"], rel=0.002)
    assert values["isub"] / values["current"] == pytest.approx(table["isub_id"], rel=0.02)
    assert values["slope"] / wide(kind) == pytest.approx(gds, rel=0.02)
    assert 1 - values["gds"] / values["slope"] == pytest.approx(table["gsub_gds"], rel=0.05)
    assert table["gsub_gds"] > 0.05


# slope of ln(ID) over vgs from the stored currents, against the stored gm/ID
@pytest.mark.parametrize("kind", KINDS)
def test_weak_inversion_gm_id_matches_the_slope_of_the_current(kind, tables):
    table = np.load(TABLES / kind / schema.table_name("tt", 27))
    index = list(table["l"]).index(2.0)
    drain = list(table["vds"]).index(1.65)
    current = table["id_w"][index, drain, 0].astype(float)
    gm_id = table["gm_id"][index, drain, 0].astype(float)
    point = int(np.argmin(np.abs(np.log(current / 1e-9))))
    slope = (np.log(current[point + 2]) - np.log(current[point - 2])) / (table["vgs"][point + 2] - table["vgs"][point - 2])
    thermal = characterise.thermal_voltage(27)
    slope_factor = 1 / (slope * thermal)
    assert gm_id[point] == pytest.approx(1 / (slope_factor * thermal), rel=0.03)
    assert 1.0 < slope_factor < 3.0


# the kit draws each device's threshold shift with sigma sw_mm_vth0 / sqrt(W L), so a pair differs by sqrt(2) of it
def kit_avt(kind):
    text = (characterise.models().parent / "continuous" / "models_global.spice").read_text()
    value = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([-+\d.e]+)", text).group(1)
    return math.sqrt(2) * float(value)


@pytest.fixture(scope="module", params=KINDS)
def second_draw(request, tmp_path_factory):
    kind = request.param
    folder = tmp_path_factory.mktemp(f"{kind}_draw")
    return kind, characterise.mismatch(folder, kind, characterise.models(), seed=characterise.MISMATCH_SEED + 1)


# a pooled sigma of 1400 pairs spreads by about 2 %, one length's of 100 pairs by about 7 %
def test_mismatch_matches_a_second_draw_and_the_kit(second_draw, tables):
    kind, draw = second_draw
    first = [tables.mismatch(kind, length) for length in characterise.LENGTHS]
    assert draw["pairs"] == characterise.MISMATCH_PAIRS
    assert first == [first[0]] * len(first)
    assert first[0] == pytest.approx(float(draw["pooled_avt"]), rel=0.08)
    assert first[0] == pytest.approx(kit_avt(kind), rel=0.08)
    assert np.all(np.abs(draw["avt"] / first[0] - 1) < 0.25)


# the kit shifts vth0 by sw_vth0 of the corner times geometry factors of its subcircuit; a pmos shift is
# negative for a slower device
def kit_shift(kind, corner, length, width):
    text = (characterise.models().parent / "continuous" / f"parameters_fet_{corner}.spice").read_text()
    step = float(re.search(rf"sw_vth0_sky130_fd_pr__{kind} = \{{0.0\+corner_factor\*([-+\d.]+)\}}", text).group(1))
    if kind.startswith("nfet"):
        return step * (0.10 * 8 / length + 0.90) * (0.045 * 7 / width + 0.955) * (-0.0007 * 56 / (length * width) + 1.0007)
    return -step * (0.011 * 8 / length + 0.989) * (-0.012 * 7 / width + 1.012) * (0.0030 * 56 / (width * length) + 0.9970)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", ["ss", "ff", "sf", "fs"])
def test_corner_threshold_shift_matches_the_kit(kind, corner, tables):
    where = dict(l=2.0, vgs=1.0, vds=1.0, vsb=0.0)
    shift = tables.point(kind, corner, 27, **where)["vth"] - tables.point(kind, "tt", 27, **where)["vth"]
    assert shift == pytest.approx(kit_shift(kind, corner, 2.0, characterise.width(kind)), abs=0.003)


# the finger widths and the longest length of the kit's bins, from the .model cards of each subcircuit
def kit_bins(kind):
    text = (characterise.models().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".subckt  sky130_fd_pr__{kind} ")
    body = text[start:text.index(f".ends sky130_fd_pr__{kind}", start)]
    bounds = {name: {float(value) * 1e6 for value in re.findall(rf"\b{name} = ([-+\d.eE]+)", body)}
              for name in ("wmin", "wmax", "lmax")}
    return sorted(round(value, 6) for value in bounds["wmin"] | bounds["wmax"]), max(bounds["lmax"])


@pytest.mark.parametrize("kind", KINDS)
def test_units_and_lengths_sit_inside_the_kit_bins(kind, tables):
    edges, longest = kit_bins(kind)
    assert tuple(edges) == characterise.BIN_EDGES[kind]
    assert characterise.LENGTHS[-1] <= longest
    assert tables.finger(kind) == characterise.UNIT[kind]
