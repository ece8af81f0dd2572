import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icepole import passives, plots, raw
from icepole.schema import KINDS, QUANTITIES, table_name

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0)
VGS = tuple(round(step * 0.01, 2) for step in range(331))
VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.2, 1.65, 2.5, 3.3)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5)

# the kit's models bin by finger width (w/nf) at these edges in um, so every sweep device is drawn in
# fingers of one unit a kind, inside a bin and away from its edges
BIN_EDGES = {
    "nfet_g5v0d10v5": (0.42, 0.75, 1.0, 3.0, 5.0, 7.0, 15.0, 20.0, 1010.0),
    "pfet_g5v0d10v5": (0.42, 0.75, 1.0, 3.0, 7.0, 15.0, 20.0, 1010.0),
}
UNIT = {"nfet_g5v0d10v5": 4.0, "pfet_g5v0d10v5": 5.0}
FINGERS = 2

# isub has no derivative among the model's outputs, so its slope in vds is a forward difference over this step
SUBSTRATE_STEP = 0.001

# noise bias as gm/id times the thermal voltage, so every temperature reaches it
NOISE_GM_ID_UT = (0.40, 0.32, 0.24, 0.16, 0.10)
NOISE_VDS = 1.65
NOISE_DECADES = (10, 1e7, 10)
FLICKER_AT = 1e3
FLICKER_FIT = (1e2, 1e4)
WHITE_AT = 1e5
SATURATION_MARGIN = 0.1

JUNCTION_L = 1.0
JUNCTION_AREAS = (10.0, 30.0)
JUNCTION_PERIMETERS = (30.0, 60.0)
JUNCTION_VR = tuple(round(step * 0.1, 1) for step in range(34))

# the start-up pull-up, the kit's narrowest device at its longest length that the models bin (20 um), which
# no other table reaches
STARTUP_W = 0.42
STARTUP_L = 20.0

MISMATCH_PAIRS = 100
MISMATCH_SEED = 1
MISMATCH_CORNER = "tt"
MISMATCH_TEMP = 27
MISMATCH_BIAS = 1.65
SAVE_CHUNK = 500

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd",
              "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")
SUBSTRATE = "isub"


class CharacteriseError(Exception):
    pass


def models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    path = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharacteriseError(f"no model library at {path}")
    return path


def width(kind):
    return FINGERS * UNIT[kind]


def device(kind, index):
    return f"@m.xl{index}.msky130_fd_pr__{kind}"


def startup_device(kind):
    return f"@m.xs.msky130_fd_pr__{kind}"


def junction(kind, index):
    return f"@m.xj{index}.msky130_fd_pr__{kind}"


def _signed(values, sign):
    return " ".join(f"{sign * value:g}" for value in values)


def _save(kind):
    return ("save v(g) " + " ".join(f"{device(kind, index)}[{name}]" for index in range(len(LENGTHS))
                                    for name in PARAMETERS + (SUBSTRATE,)) + f" {startup_device(kind)}[id]")


def _save_substrate(kind):
    return "save " + " ".join(f"{device(kind, index)}[{SUBSTRATE}]" for index in range(len(LENGTHS)))


def _header(kind, corner, temp, library, title, section=None):
    return [
        f"* {title} of {kind} at {corner}, {temp} C",
        f'.lib "{library}" {section or corner}',
        f".temp {temp}",
    ]


def sweep_deck(kind, corner, temp, library):
    sign = KINDS[kind]
    lines = _header(kind, corner, temp, library, "dc, junction and noise sweeps")
    lines += ["vg g 0 dc 0 ac 1", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(LENGTHS):
        lines += [
            f"vs{index} 0 s{index} 0",
            f"xl{index} d g s{index} b sky130_fd_pr__{kind} w={width(kind):g} l={length:g} nf={FINGERS}",
            f"h{index} n{index} 0 vs{index} 1",
        ]
    lines.append(f"xs d g 0 b sky130_fd_pr__{kind} w={STARTUP_W:g} l={STARTUP_L:g} nf=1")
    lines.append("vj dj 0 0")
    shapes = [(JUNCTION_AREAS[0], JUNCTION_PERIMETERS[0]), (JUNCTION_AREAS[1], JUNCTION_PERIMETERS[0]),
              (JUNCTION_AREAS[0], JUNCTION_PERIMETERS[1])]
    for index, (area, perimeter) in enumerate(shapes):
        lines.append(f"xj{index} dj 0 0 0 sky130_fd_pr__{kind} w={width(kind):g} l={JUNCTION_L:g} nf={FINGERS} "
                     f"ad={area:g} as=0 pd={perimeter:g} ps=0")

    lines += [".control", "set filetype=binary", "set appendwrite", _save(kind)]

    # dc sweeps, one plot for each vsb and vds in that order
    lines += [
        f"foreach vbulk {_signed(VSB, -sign)}",
        "alter vb dc = $vbulk",
        f"foreach vdrain {_signed(VDS, sign)}",
        "alter vd dc = $vdrain",
        f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.01:g}",
        "write dc.raw",
        "destroy all",
        "end",
        "end",
    ]

    # the same sweeps a step further in vds, isub alone
    lines += [
        "delete all",
        _save_substrate(kind),
        f"foreach vbulk {_signed(VSB, -sign)}",
        "alter vb dc = $vbulk",
        f"foreach vdrain {_signed([round(value + SUBSTRATE_STEP, 6) for value in VDS], sign)}",
        "alter vd dc = $vdrain",
        f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.01:g}",
        "write isub.raw",
        "destroy all",
        "end",
        "end",
    ]

    # junction capacitance against reverse bias, devices off
    lines += [
        "alter vb dc = 0",
        "alter vd dc = 0",
        "alter vg dc = 0",
        "delete all",
        "save " + " ".join(f"{junction(kind, index)}[capbd]" for index in range(len(shapes))),
        f"dc vj 0 {sign * JUNCTION_VR[-1]:g} {sign * 0.1:g}",
        "write junction.raw",
        "destroy all",
    ]

    # noise bias from a gm/id sweep at the noise vds; a failed meas leaves the sentinel
    lines += ["delete all", _save(kind), f"alter vd dc = {sign * NOISE_VDS:g}",
              f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.01:g}"]
    for index in range(len(LENGTHS)):
        lines.append(f"let gmid{index} = {device(kind, index)}[gm] / abs({device(kind, index)}[id])")
        for target_index, target in enumerate(noise_targets(temp)):
            lines += [
                f"let vbias = {-sign * 9}",
                f"meas dc vbias when gmid{index}={target:.4f} cross=last",
                f'set bias{index}_{target_index} = "$&vbias"',
            ]
    lines.append("destroy all")
    start, stop, points = NOISE_DECADES
    for index in range(len(LENGTHS)):
        for target_index in range(len(NOISE_GM_ID_UT)):
            lines += [
                f"alter vg dc = $bias{index}_{target_index}",
                "delete all",
                _save(kind),
                "op",
                "write noise.raw",
                "delete all",
                f"noise v(n{index}) vg dec {points} {start:g} {stop:g} 1",
                "setplot previous",
                "write noise.raw",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(kind, library, seed, pairs=MISMATCH_PAIRS):
    sign = KINDS[kind]
    lines = _header(kind, MISMATCH_CORNER, MISMATCH_TEMP, library, f"threshold mismatch, {pairs} pairs a length",
                    section=f"{MISMATCH_CORNER}_mm")
    lines += [f".option seed={seed}", f"vg g 0 {sign * MISMATCH_BIAS:g}", f"vd d 0 {sign * MISMATCH_BIAS:g}"]
    names = []
    for index, length in enumerate(LENGTHS):
        for pair in range(pairs):
            for side in "ab":
                name = f"x{side}{index}_{pair}"
                lines.append(f"{name} d g 0 0 sky130_fd_pr__{kind} w={width(kind):g} l={length:g} nf={FINGERS}")
                names.append(f"@m.{name}.msky130_fd_pr__{kind}[vth]")

    # ngspice drops a save of much over a thousand vectors with no more than a note, so the names go in several
    # saves, which add up
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(names[start:start + SAVE_CHUNK]) for start in range(0, len(names), SAVE_CHUNK)]
    lines += ["op", "write mismatch.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(folder, deck):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 env=environment, timeout=1800)
        except FileNotFoundError:
            raise CharacteriseError("ngspice not found") from None
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"ngspice in {folder} did not finish") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "failed" in line.lower()]
    if run.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) or text[-2000:]
        raise CharacteriseError(f"ngspice in {folder} ended with status {run.returncode}:\n{shown}")
    return folder


def _plots(path, name, count):
    plots = raw.read(path)
    found = [plot for plot in plots if plot.name == name]
    if len(found) != count or len(found) != len(plots):
        raise CharacteriseError(f"{path}: {len(found)} '{name}' plots of {count}, {len(plots)} plots in all")
    return found


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def noise_targets(temp):
    return [ratio / thermal_voltage(temp) for ratio in NOISE_GM_ID_UT]


# the drain's terminal current is the channel's id and isub, which leaves through the body; ngspice gives both,
# and gds, positive for either kind
def _quantities(values, stepped, kind):
    if not np.all(values["id"] > 0):
        raise CharacteriseError(f"drain current not positive at {np.count_nonzero(values['id'] <= 0)} points")
    isub = values[SUBSTRATE]
    gsub = (stepped - isub) / SUBSTRATE_STEP
    for name, value in (("isub", isub), ("isub slope", gsub)):
        if not np.all(value >= 0):
            raise CharacteriseError(f"{name} negative at {np.count_nonzero(value < 0)} points, "
                                    f"down to {np.min(value):.3g}")
    current = values["id"] + isub
    gds = values["gds"] + gsub
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    total = width(kind)
    return {
        "id_w": current / total,
        "gm_id": values["gm"] / current,
        "gm_gds": values["gm"] / gds,
        "ft": values["gm"] / (2 * np.pi * cgg),
        "cgg_w": cgg / total,
        "cgd_w": (-values["cgd"] + values["cgdo"]) / total,
        "cgs_w": (-values["cgs"] + values["cgso"]) / total,
        "cdg_w": (-values["cdg"] + values["cgdo"]) / total,
        "cdd_w": (values["cdd"] + values["cgdo"]) / total,
        "cds_w": -values["cds"] / total,
        "csg_w": (-values["csg"] + values["cgso"]) / total,
        "csd_w": -values["csd"] / total,
        "css_w": (values["css"] + values["cgso"]) / total,
        "vth": np.abs(values["vth"]),
        "vdsat": np.abs(values["vdsat"]),
        "gmb_id": values["gmbs"] / current,
        "isub_id": isub / current,
        "gsub_gds": gsub / gds,
    }


def _parameters(plot, kind, index, names=PARAMETERS):
    return {name: np.real(plot[f"{device(kind, index)}[{name}]"]) for name in names}


def _on_grid(folder, plot, name, number):
    sweep = np.abs(plot["v(v-sweep)"])
    if len(sweep) != len(VGS) or not np.allclose(sweep, VGS, atol=1e-6):
        raise CharacteriseError(f"{folder}: {name} plot {number} sweeps {len(sweep)} points, not the vgs grid")


def convert_sweep(folder, kind, corner, temp):
    folder = Path(folder)
    shape = (len(LENGTHS), len(VDS), len(VSB), len(VGS))
    cube = {name: np.empty(shape) for name in QUANTITIES}
    startup = np.empty(shape[1:])

    plots = _plots(folder / "dc.raw", "DC transfer characteristic", len(VSB) * len(VDS))
    stepped = _plots(folder / "isub.raw", "DC transfer characteristic", len(VSB) * len(VDS))
    for number, (plot, step) in enumerate(zip(plots, stepped)):
        bulk, drain = divmod(number, len(VDS))
        _on_grid(folder, plot, "dc", number)
        _on_grid(folder, step, "isub", number)
        for index, length in enumerate(LENGTHS):
            values = _parameters(plot, kind, index, PARAMETERS + (SUBSTRATE,))
            try:
                quantities = _quantities(values, _parameters(step, kind, index, (SUBSTRATE,))[SUBSTRATE], kind)
            except CharacteriseError as error:
                raise CharacteriseError(f"{folder}: l={length:g}, vds={VDS[drain]:g}, vsb={VSB[bulk]:g}: {error}")
            for name, value in quantities.items():
                cube[name][index, drain, bulk] = value
        startup[drain, bulk] = np.abs(np.real(plot[f"{startup_device(kind)}[id]"]))

    junction_plot = _plots(folder / "junction.raw", "DC transfer characteristic", 1)[0]
    reverse = np.abs(junction_plot["v(v-sweep)"])
    if len(reverse) != len(JUNCTION_VR) or not np.allclose(reverse, JUNCTION_VR, atol=1e-6):
        raise CharacteriseError(f"{folder}: junction sweep does not match its grid")
    capacitance = [np.real(junction_plot[f"{junction(kind, index)}[capbd]"]) for index in range(3)]
    cj_area = (capacitance[1] - capacitance[0]) / (JUNCTION_AREAS[1] - JUNCTION_AREAS[0])
    cj_perimeter = (capacitance[2] - capacitance[0]) / (JUNCTION_PERIMETERS[1] - JUNCTION_PERIMETERS[0])

    noise = convert_noise(folder, kind, temp)

    tables = {name: value.astype(np.float32) for name, value in cube.items()}
    tables.update(noise)
    tables.update(
        l=np.array(LENGTHS), vgs=np.array(VGS), vds=np.array(VDS), vsb=np.array(VSB),
        junction_vr=np.array(JUNCTION_VR), cj_area=cj_area, cj_perimeter=cj_perimeter,
        kind=np.array(kind), corner=np.array(corner), temp=np.array(float(temp)),
        width=np.array(width(kind)), fingers=np.array(FINGERS),
        startup_id=startup, startup_w=np.array(STARTUP_W), startup_l=np.array(STARTUP_L),
    )
    for name, value in tables.items():
        if value.dtype.kind == "f" and not np.all(np.isfinite(value)):
            raise CharacteriseError(f"{folder}: {name} holds {np.count_nonzero(~np.isfinite(value))} values "
                                    f"that are not finite")
    return tables


def _density(frequency, series, where):
    return float(np.exp(np.interp(np.log(where), np.log(frequency), np.log(series))))


def convert_noise(folder, kind, temp):
    plots = raw.read(Path(folder) / "noise.raw")
    expected = 2 * len(LENGTHS) * len(NOISE_GM_ID_UT)
    if len(plots) != expected:
        raise CharacteriseError(f"{folder}: noise.raw holds {len(plots)} plots of {expected}")
    shape = (len(LENGTHS), len(NOISE_GM_ID_UT))
    result = {name: np.empty(shape) for name in
              ("noise_vgs", "noise_id_w", "noise_gm_id", "noise_vdsat", "gamma", "flicker_k", "flicker_af")}
    kelvin = temp + 273.15
    targets = noise_targets(temp)
    for number in range(len(LENGTHS) * len(NOISE_GM_ID_UT)):
        index, target_index = divmod(number, len(NOISE_GM_ID_UT))
        point, spectrum = plots[2 * number], plots[2 * number + 1]
        if point.name != "Operating Point" or spectrum.name != "Noise Spectral Density Curves":
            raise CharacteriseError(f"{folder}: noise plot {number} is '{point.name}', '{spectrum.name}'")
        values = {name: float(np.real(value[0])) for name, value in _parameters(point, kind, index).items()}
        gm_id = values["gm"] / values["id"]
        target = targets[target_index]
        if abs(gm_id - target) > 0.02 * target:
            raise CharacteriseError(f"{folder}: noise bias of l={LENGTHS[index]:g} gives gm/id {gm_id:.3g}, "
                                    f"not {target:.3g}")
        if abs(values["vdsat"]) > NOISE_VDS - SATURATION_MARGIN:
            raise CharacteriseError(f"{folder}: noise point of l={LENGTHS[index]:g} at gm/id {target:.3g} "
                                    f"is not saturated (vdsat {abs(values['vdsat']):.3f} V)")
        frequency = np.real(spectrum["frequency"])
        name = f"onoise.m.xl{index}.msky130_fd_pr__{kind}"
        total = np.real(spectrum[name]) ** 2
        flicker = np.real(spectrum[name + ".1overf"]) ** 2
        gm = values["gm"]

        band = (frequency >= FLICKER_FIT[0] * 0.999) & (frequency <= FLICKER_FIT[1] * 1.001)
        slope = np.polyfit(np.log(frequency[band]), np.log(flicker[band]), 1)[0]
        white = _density(frequency, total, WHITE_AT) - _density(frequency, flicker, WHITE_AT)
        area = width(kind) * LENGTHS[index]
        result["noise_vgs"][index, target_index] = abs(float(np.real(point["v(g)"][0])))
        result["noise_id_w"][index, target_index] = values["id"] / width(kind)
        result["noise_gm_id"][index, target_index] = gm_id
        result["noise_vdsat"][index, target_index] = abs(values["vdsat"])
        result["gamma"][index, target_index] = white / (4 * BOLTZMANN * kelvin * gm)
        result["flicker_k"][index, target_index] = _density(frequency, flicker, FLICKER_AT) / gm ** 2 * area * FLICKER_AT
        result["flicker_af"][index, target_index] = -slope
    result["noise_gm_id_target"] = np.array(targets)
    result["noise_vds"] = np.array(NOISE_VDS)
    return result


def mismatch(folder, kind, library, seed=MISMATCH_SEED, pairs=MISMATCH_PAIRS):
    folder = run_ngspice(folder, mismatch_deck(kind, library, seed, pairs))
    plot = _plots(folder / "mismatch.raw", "Operating Point", 1)[0]
    sigma = []
    for index, length in enumerate(LENGTHS):
        difference = np.array([
            float(np.real(plot[f"@m.xa{index}_{pair}.msky130_fd_pr__{kind}[vth]"][0]))
            - float(np.real(plot[f"@m.xb{index}_{pair}.msky130_fd_pr__{kind}[vth]"][0]))
            for pair in range(pairs)])
        sigma.append(float(np.std(difference, ddof=1)))
    sigma = np.array(sigma)
    avt = sigma * np.sqrt(width(kind) * np.array(LENGTHS))

    # the kit's mismatch goes with w l alone, so the lengths pool into one coefficient
    return {
        "l": np.array(LENGTHS), "sigma_dvth": sigma, "avt": avt, "pooled_avt": np.array(np.sqrt(np.mean(avt ** 2))),
        "pairs": np.array(pairs), "seed": np.array(seed), "kind": np.array(kind),
        "corner": np.array(MISMATCH_CORNER), "temp": np.array(float(MISMATCH_TEMP)),
        "width": np.array(width(kind)), "fingers": np.array(FINGERS),
    }


@dataclass
class Job:
    kind: str
    corner: str
    temp: int | None

    @property
    def label(self):
        if self.temp is None:
            return f"{self.kind} mismatch"
        return f"{self.kind} {self.corner} {self.temp} C"

    def run(self, out, library, simulate):
        started = time.monotonic()
        if self.temp is None:
            folder = out / "run" / f"{self.kind}_mismatch"
            tables = mismatch(folder, self.kind, library)
            target = out / self.kind / "mismatch.npz"
        else:
            folder = out / "run" / f"{self.kind}_{self.corner}_{self.temp}"
            simulate(folder, sweep_deck(self.kind, self.corner, self.temp, library))
            tables = convert_sweep(folder, self.kind, self.corner, self.temp)
            target = out / self.kind / table_name(self.corner, self.temp)
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(".part.npz")
        np.savez_compressed(partial, **tables)
        partial.replace(target)
        for leftover in folder.glob("*.raw"):
            leftover.unlink()
        return time.monotonic() - started


def jobs():
    work = [Job(kind, corner, temp) for kind in KINDS for corner in CORNERS for temp in TEMPERATURES]
    return work + [Job(kind, MISMATCH_CORNER, None) for kind in KINDS] + passives.jobs()


def characterise(out, workers=None, stream=sys.stdout):
    out = Path(out)
    library = models()
    workers = workers or os.cpu_count() or 1
    if (out / "manifest.json").exists():
        (out / "manifest.json").unlink()
    work = jobs()
    started = time.monotonic()
    failures = []
    seconds = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job.run, out, library, run_ngspice): job for job in work}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                seconds[job.label] = future.result()
                print(f"tables: {job.label} done in {seconds[job.label]:.1f} s ({done}/{len(work)})",
                      file=stream, flush=True)
            except (CharacteriseError, raw.RawError, passives.PassiveError) as error:
                failures.append(f"{job.label}: {error}")
                print(f"tables: {job.label} failed ({done}/{len(work)})", file=stream, flush=True)
    if failures:
        raise CharacteriseError("\n".join(failures))
    record = passives.finish(out, work)
    elapsed = time.monotonic() - started
    manifest = {
        "models": str(library),
        "ngspice": _ngspice_version(),
        "kinds": list(KINDS),
        "corners": list(CORNERS),
        "temperatures": list(TEMPERATURES),
        "lengths": list(LENGTHS),
        "workers": workers,
        "processes": len(work),
        "seconds": round(elapsed, 1),
        "process_seconds": {label: round(value, 1) for label, value in sorted(seconds.items())},
        "passives": record,
    }
    (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    print(f"tables: {len(work)} processes on {workers} workers in {elapsed:.1f} s", file=stream, flush=True)
    return manifest


def _ngspice_version():
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    return "unknown"


def main(args):
    try:
        manifest = characterise(args.out, args.jobs)
        if args.plots:
            for path in plots.typical(args.out):
                print(f"tables: plot {path}", flush=True)
    except (CharacteriseError, raw.RawError, passives.PassiveError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0 if manifest else 1
