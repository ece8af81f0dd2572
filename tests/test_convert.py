import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from icepole import characterise, raw

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("raw_cases", ROOT / "tests" / "cases" / "raw" / "write.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)
plot, write = cases.plot, cases.write

KIND = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
TEMP = 27
GAMMA = 0.8
FLICKER = 1e-20
EXPONENT = 0.9
FREQUENCIES = 10 ** np.arange(1, 7.05, 0.1)

BASE = dict(id=1e-6, gm=2e-6, gds=1e-8, gmbs=5e-7, vth=0.8, vdsat=0.1, cgg=1e-14, cgd=-1e-16, cgs=-8e-15, cdg=-3e-15,
            cdd=1e-16, cds=2e-15, csg=-5e-15, csd=3e-17, css=1e-15,
            cgso=1e-15, cgdo=1e-15, cgbo=0.0, capbd=1e-16, capbs=1e-16, isub=2.5e-8)

# isub rises by 5 pA over the step at the least vds, by 10 pA at the next and so on, a slope of 5 nS times
# one more than the vds index
RISE = 5e-12
POINTS = len(characterise.VGS)
SWEEPS = len(characterise.VSB) * len(characterise.VDS)


def parameters(index, values, points, kind=KIND):
    return {f"{characterise.device(kind, index)}[{name}]": np.full(points, value) for name, value in values.items()}


# ngspice sweeps a pfet's gate to negative voltages and gives its currents and conductances positive
def sweep_plots(change=None, kind=KIND):
    plots = []
    for number in range(SWEEPS):
        vectors = {"v(v-sweep)": characterise.KINDS[kind] * np.array(characterise.VGS)}
        for index in range(len(characterise.LENGTHS)):
            vectors.update(parameters(index, BASE, POINTS, kind))
        vectors[f"{characterise.startup_device(kind)}[id]"] = np.full(POINTS, 1e-6 * (1 + number))
        if change:
            change(number, vectors)
        plots.append(plot("DC transfer characteristic", vectors))
    return plots


def isub_plots(change=None, kind=KIND):
    plots = []
    for number in range(SWEEPS):
        drain = number % len(characterise.VDS)
        vectors = {"v(v-sweep)": characterise.KINDS[kind] * np.array(characterise.VGS)}
        for index in range(len(characterise.LENGTHS)):
            vectors[f"{characterise.device(kind, index)}[isub]"] = np.full(POINTS, BASE["isub"] + RISE * (1 + drain))
        if change:
            change(number, vectors)
        plots.append(plot("DC transfer characteristic", vectors))
    return plots


def junction_plot(kind=KIND):
    vectors = {"v(v-sweep)": np.array(characterise.JUNCTION_VR)}
    for index, extra in enumerate((0.0, 20 * 1e-15, 30 * 1e-16)):
        vectors[f"{characterise.junction(kind, index)}[capbd]"] = np.full(len(characterise.JUNCTION_VR), 1e-14 + extra)
    return plot("DC transfer characteristic", vectors)


def noise_plots(gm_scale=1.0, vdsat=0.2, kind=KIND):
    kelvin = TEMP + 273.15
    plots = []
    for index in range(len(characterise.LENGTHS)):
        for target in characterise.noise_targets(TEMP):
            values = dict(BASE, gm=target * BASE["id"] * gm_scale, vdsat=vdsat)
            vectors = {"v(g)": np.array([characterise.KINDS[kind] * 1.0])}
            for other in range(len(characterise.LENGTHS)):
                vectors.update(parameters(other, values, 1, kind))
            plots.append(plot("Operating Point", vectors))
            gm = values["gm"]
            flicker = FLICKER / FREQUENCIES ** EXPONENT
            total = flicker + 4 * characterise.BOLTZMANN * kelvin * GAMMA * gm
            name = f"onoise.m.xl{index}.msky130_fd_pr__{kind}"
            plots.append(plot("Noise Spectral Density Curves",
                              {"frequency": FREQUENCIES, name: np.sqrt(total), name + ".1overf": np.sqrt(flicker)}))
    return plots


def folder_with(tmp_path, sweeps=None, noise=None, stepped=None, kind=KIND):
    write(tmp_path / "dc.raw", sweeps if sweeps is not None else sweep_plots(kind=kind))
    if stepped != []:
        write(tmp_path / "isub.raw", stepped if stepped is not None else isub_plots(kind=kind))
    write(tmp_path / "junction.raw", [junction_plot(kind)])
    write(tmp_path / "noise.raw", noise if noise is not None else noise_plots(kind=kind))
    return tmp_path


# the drain's terminal current is 1 uA of channel and 25 nA of isub, and the terminal gds 10 nS of channel and
# 5 nS of isub slope at the least vds, 45 nS at the ninth
def test_quantities_and_fits_match_hand_values(tmp_path):
    tables = characterise.convert_sweep(folder_with(tmp_path), KIND, "tt", TEMP)
    cgg = 1e-14 + 1e-15 + 1e-15
    assert tables["id_w"].shape == (14, 12, 8, 331)
    assert (tables["width"], tables["fingers"]) == (8.0, 2)
    assert tables["id_w"][0, 0, 0, 0] == pytest.approx(1.025e-6 / 8, rel=1e-6)
    assert tables["gm_id"][3, 4, 5, 100] == pytest.approx(2e-6 / 1.025e-6, rel=1e-6)
    assert tables["gm_gds"][0, 0, 0, 0] == pytest.approx(2e-6 / 15e-9, rel=1e-5)
    assert tables["gm_gds"][9, 8, 5, 330] == pytest.approx(2e-6 / 55e-9, rel=1e-5)
    assert tables["isub_id"][13, 11, 5, 330] == pytest.approx(25e-9 / 1.025e-6, rel=1e-6)
    assert tables["gsub_gds"][0, 0, 0, 0] == pytest.approx(5 / 15, rel=1e-5)
    assert tables["gsub_gds"][9, 8, 5, 330] == pytest.approx(45 / 55, rel=1e-5)
    assert tables["ft"][1, 1, 1, 1] == pytest.approx(2e-6 / (2 * math.pi * cgg), rel=1e-6)
    assert tables["cgg_w"][2, 2, 2, 2] == pytest.approx(cgg / 8, rel=1e-6)
    assert tables["cgd_w"][2, 2, 2, 2] == pytest.approx((1e-16 + 1e-15) / 8, rel=1e-6)
    assert tables["cgs_w"][2, 2, 2, 2] == pytest.approx((8e-15 + 1e-15) / 8, rel=1e-6)
    assert tables["cdg_w"][2, 2, 2, 2] == pytest.approx((3e-15 + 1e-15) / 8, rel=1e-6)
    assert tables["cds_w"][2, 2, 2, 2] == pytest.approx(-2e-15 / 8, rel=1e-6)
    assert tables["csg_w"][2, 2, 2, 2] == pytest.approx((5e-15 + 1e-15) / 8, rel=1e-6)
    assert tables["csd_w"][2, 2, 2, 2] == pytest.approx(-3e-17 / 8, rel=1e-6)

    # the drain and source junctions stay out, since the model adds them at each device's own areas
    assert tables["cdd_w"][2, 2, 2, 2] == pytest.approx((1e-16 + 1e-15) / 8, rel=1e-6)
    assert tables["css_w"][2, 2, 2, 2] == pytest.approx((1e-15 + 1e-15) / 8, rel=1e-6)
    assert tables["gmb_id"][0, 0, 0, 0] == pytest.approx(5e-7 / 1.025e-6, rel=1e-6)
    assert tables["startup_id"].shape == (12, 8, 331)
    assert tables["startup_id"][4, 2, 100] == pytest.approx(1e-6 * (1 + 2 * 12 + 4), rel=1e-6)
    assert (tables["startup_w"], tables["startup_l"]) == (0.42, 20.0)
    assert tables["cj_area"] == pytest.approx(np.full(34, 1e-15))
    assert tables["cj_perimeter"] == pytest.approx(np.full(34, 1e-16))
    assert tables["gamma"] == pytest.approx(np.full((14, 5), GAMMA), rel=1e-3)
    assert tables["flicker_af"] == pytest.approx(np.full((14, 5), EXPONENT), rel=1e-3)
    gm = np.array(characterise.noise_targets(TEMP)) * BASE["id"]
    area = np.array(characterise.LENGTHS)[:, None] * 8.0
    hand = FLICKER / 1e3 ** EXPONENT / gm[None, :] ** 2 * area * 1e3
    assert tables["flicker_k"] == pytest.approx(hand, rel=1e-3)


# the pfet's raw vectors carry the same signs as the nfet's, with the sweep negative
def test_a_pfet_converts_to_the_same_hand_values(tmp_path):
    tables = characterise.convert_sweep(folder_with(tmp_path, kind=PFET), PFET, "tt", TEMP)
    assert (tables["width"], tables["fingers"]) == (10.0, 2)
    assert tables["id_w"][0, 0, 0, 0] == pytest.approx(1.025e-6 / 10, rel=1e-6)
    assert tables["gm_gds"][9, 8, 5, 330] == pytest.approx(2e-6 / 55e-9, rel=1e-5)
    assert tables["isub_id"][0, 0, 0, 0] == pytest.approx(25e-9 / 1.025e-6, rel=1e-6)
    assert tables["gsub_gds"][9, 8, 5, 330] == pytest.approx(45 / 55, rel=1e-5)
    assert tables["noise_vgs"][0, 0] == 1.0


def test_a_sweep_without_isub_fails(tmp_path):
    def drop(number, vectors):
        if number == 5:
            del vectors[f"{characterise.device(KIND, 3)}[isub]"]

    with pytest.raises(raw.RawError, match=r"no vector @m.xl3.msky130_fd_pr__nfet_g5v0d10v5\[isub\]"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(drop)), KIND, "tt", TEMP)
    with pytest.raises(raw.RawError, match=r"no vector @m.xl3.msky130_fd_pr__nfet_g5v0d10v5\[isub\]"):
        characterise.convert_sweep(folder_with(tmp_path, stepped=isub_plots(drop)), KIND, "tt", TEMP)


def test_missing_isub_sweeps_fail(tmp_path):
    with pytest.raises(raw.RawError, match=r"isub.raw: No such file"):
        characterise.convert_sweep(folder_with(tmp_path, stepped=[]), KIND, "tt", TEMP)
    with pytest.raises(characterise.CharacteriseError, match="95 'DC transfer characteristic' plots of 96"):
        characterise.convert_sweep(folder_with(tmp_path, stepped=isub_plots()[:-1]), KIND, "tt", TEMP)


def test_an_isub_sweep_off_the_grid_fails(tmp_path):
    def shift(number, vectors):
        if number == 3:
            vectors["v(v-sweep)"] = vectors["v(v-sweep)"] + 0.005

    with pytest.raises(characterise.CharacteriseError, match="isub plot 3 sweeps 331 points, not the vgs grid"):
        characterise.convert_sweep(folder_with(tmp_path, stepped=isub_plots(shift)), KIND, "tt", TEMP)


def test_a_negative_isub_or_slope_fails(tmp_path):
    def fall(number, vectors):
        if number == 40:
            vectors[f"{characterise.device(KIND, 6)}[isub]"][200] = BASE["isub"] - 1e-15

    def reverse(number, vectors):
        if number == 40:
            vectors[f"{characterise.device(KIND, 6)}[isub]"][200] = -1e-15

    with pytest.raises(characterise.CharacteriseError, match=r"l=3, vds=0.5, vsb=0.6: isub slope negative at 1 "):
        characterise.convert_sweep(folder_with(tmp_path, stepped=isub_plots(fall)), KIND, "tt", TEMP)
    with pytest.raises(characterise.CharacteriseError, match=r"l=3, vds=0.5, vsb=0.6: isub negative at 1 "):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(reverse)), KIND, "tt", TEMP)


def test_a_sweep_without_the_startup_device_fails(tmp_path):
    def spoil(number, vectors):
        if number == 3:
            del vectors[f"{characterise.startup_device(KIND)}[id]"]

    with pytest.raises(raw.RawError, match=r"no vector @m.xs"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(spoil)), KIND, "tt", TEMP)


def test_a_nan_in_a_stored_column_fails(tmp_path):
    def spoil(number, vectors):
        if number == 7:
            vectors[f"{characterise.device(KIND, 4)}[gm]"][12] = np.nan

    with pytest.raises(characterise.CharacteriseError, match="gm_id holds 1 values that are not finite"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(spoil)), KIND, "tt", TEMP)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="95 'DC transfer characteristic' plots of 96"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots()[:-1]), KIND, "tt", TEMP)


def test_a_missing_parameter_fails(tmp_path):
    def drop(number, vectors):
        if number == 0:
            del vectors[f"{characterise.device(KIND, 2)}[cgdo]"]

    with pytest.raises(raw.RawError, match="no vector"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(drop)), KIND, "tt", TEMP)


def test_a_current_that_is_not_positive_fails(tmp_path):
    def reverse(number, vectors):
        if number == 71:
            vectors[f"{characterise.device(KIND, 13)}[id]"][0] = -1e-15

    with pytest.raises(characterise.CharacteriseError, match="not positive at 1 points"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(reverse)), KIND, "tt", TEMP)


def test_a_sweep_off_the_grid_fails(tmp_path):
    def shift(number, vectors):
        if number == 3:
            vectors["v(v-sweep)"] = vectors["v(v-sweep)"] + 0.005

    with pytest.raises(characterise.CharacteriseError, match="not the vgs grid"):
        characterise.convert_sweep(folder_with(tmp_path, sweeps=sweep_plots(shift)), KIND, "tt", TEMP)


# a failed meas leaves the bias elsewhere, which shows as a gm/id off its target
def test_a_noise_bias_off_target_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="gives gm/id"):
        characterise.convert_sweep(folder_with(tmp_path, noise=noise_plots(gm_scale=1.03)), KIND, "tt", TEMP)
    characterise.convert_sweep(folder_with(tmp_path, noise=noise_plots(gm_scale=1.015)), KIND, "tt", TEMP)


def test_a_noise_point_out_of_saturation_fails(tmp_path):
    limit = characterise.NOISE_VDS - characterise.SATURATION_MARGIN
    with pytest.raises(characterise.CharacteriseError, match="is not saturated"):
        characterise.convert_sweep(folder_with(tmp_path, noise=noise_plots(vdsat=limit + 0.001)), KIND, "tt", TEMP)
    characterise.convert_sweep(folder_with(tmp_path, noise=noise_plots(vdsat=limit - 0.001)), KIND, "tt", TEMP)


def test_a_missing_noise_plot_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="noise.raw holds 139 plots of 140"):
        characterise.convert_sweep(folder_with(tmp_path, noise=noise_plots()[:-1]), KIND, "tt", TEMP)


def test_raw_reader_reads_ngspice_output(tmp_path):
    (tmp_path / "divider.sp").write_text(
        "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nset filetype=binary\nset appendwrite\n"
        "op\nwrite out.raw\ndc v1 0 4 1\nwrite out.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    plots = raw.read(tmp_path / "out.raw")
    assert [item.name for item in plots] == ["Operating Point", "DC transfer characteristic"]
    assert plots[0]["v(b)"][0] == pytest.approx(1.5)
    assert plots[1]["v(b)"] == pytest.approx([0, 0.75, 1.5, 2.25, 3.0])


def test_raw_reader_refuses_a_cut_file(tmp_path):
    data = plot("Operating Point", {"v(a)": np.array([1.0, 2.0])})
    (tmp_path / "cut.raw").write_bytes(data[:-3])
    with pytest.raises(raw.RawError, match="cut off"):
        raw.read(tmp_path / "cut.raw")
    (tmp_path / "head.raw").write_bytes(data[:40])
    with pytest.raises(raw.RawError, match="header cut off"):
        raw.read(tmp_path / "head.raw")


def test_raw_reader_refuses_garbled_and_missing_files(tmp_path):
    data = plot("Operating Point", {"v(a)": np.array([1.0])}).replace(b"No. Points: 1", b"No. Points: one")
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(raw.RawError, match="incomplete plot header"):
        raw.read(tmp_path / "garbled.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="no plots"):
        raw.read(tmp_path / "empty.raw")
    with pytest.raises(raw.RawError, match="No such file"):
        raw.read(tmp_path / "absent.raw")


def test_ngspice_errors_fail_the_run(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="ended with status"):
        characterise.run_ngspice(tmp_path / "bad", "bad\nv1 a 0 1\nx1 a nokit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(characterise.CharacteriseError, match="failed"):
        characterise.run_ngspice(tmp_path / "meas", "meas\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\n"
                                 "meas dc x when v(a)=5\n.endc\n.end\n")


def test_decks_cover_the_grid():
    deck = characterise.sweep_deck("pfet_g5v0d10v5", "sf", -40, Path("/models/sky130.lib.spice"))
    assert '.lib "/models/sky130.lib.spice" sf' in deck
    assert ".temp -40" in deck
    assert "foreach vbulk 0 0.2 0.4 0.6 0.8 1 1.2 1.5" in deck
    assert "foreach vdrain -0.1 -0.2 -0.3 -0.4 -0.5 -0.65 -0.8 -1 -1.2 -1.65 -2.5 -3.3" in deck
    assert "foreach vdrain -0.101 -0.201 -0.301 -0.401 -0.501 -0.651 -0.801 -1.001 -1.201 -1.651 -2.501 -3.301" in deck
    assert deck.count("dc vg 0 -3.3 -0.01") == 3
    assert deck.count("write isub.raw") == 1 and "@m.xl13.msky130_fd_pr__pfet_g5v0d10v5[isub]" in deck
    assert deck.count(" sky130_fd_pr__pfet_g5v0d10v5 w=10 ") == 17 and "l=20 nf=2" in deck
    assert deck.count("\nnoise v(n") == 70
    mismatch = characterise.mismatch_deck("nfet_g5v0d10v5", Path("/models/sky130.lib.spice"), 5)
    assert '.lib "/models/sky130.lib.spice" tt_mm' in mismatch and ".option seed=5" in mismatch
    assert mismatch.count(" sky130_fd_pr__nfet_g5v0d10v5 w=8 ") == 2800


# a finger inside one of the kit's bins and at least 1 um from either edge
@pytest.mark.parametrize("kind", list(characterise.KINDS))
def test_each_unit_finger_lies_inside_a_bin(kind):
    unit, edges = characterise.UNIT[kind], characterise.BIN_EDGES[kind]
    above = next(edge for edge in edges if edge > unit)
    below = max(edge for edge in edges if edge < unit)
    assert above - unit >= 1.0 and unit - below >= 1.0
    assert characterise.width(kind) == characterise.FINGERS * unit
