"""writes the planted faults of the generated schematics from the netlists in cells/; run again after a resize"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from icepole import circuit  # noqa: E402

FAULTS = Path(__file__).resolve().parent


def number(value):
    return f"{value:.6g}"


def quarter_pair(lines):
    changed = []
    for line in lines:
        if re.match(r"^XM[12] ", line):
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            w, nf = float(params["W"]) / 4, int(params["nf"]) // 4
            if nf * 4 != int(params["nf"]):
                raise SystemExit(f"pair of {params['nf']} fingers does not divide by four")
            ad, source_area, pd, ps = circuit.diffusion(w, nf)
            values = {"W": w, "L": float(params["L"]), "nf": nf, "ad": ad, "as": source_area, "pd": pd, "ps": ps}
            head = line.split(" W=")[0]
            line = head + " " + " ".join(f"{key}={number(value)}" for key, value in values.items())
        changed.append(line)
    return changed


def doubled_resistor(lines):
    return [re.sub(r"L=(\S+)", lambda match: f"L={number(2 * float(match.group(1)))}", line)
            if line.startswith("XR1 ") else line for line in lines]


def halved_cc(lines):
    units = [line for line in lines if re.match(r"^XC[12]_\d+ ", line)]
    count = len(units) // 2
    if count < 2 or count % 2:
        raise SystemExit(f"Cc of {count} units a side cannot be halved by leaving units out")
    kept = {f"XC{side}_{unit}" for side in (1, 2) for unit in range(count // 2)}
    return [line for line in lines if not re.match(r"^XC[12]_\d+ ", line) or line.split()[0] in kept]


def without_injector(lines):
    return [line for line in lines if not line.startswith("XMS2 ")]


# file, edit and the note that opens each patch
PATCHES = {
    "pair_quarter.patch": ("cells/pair.spice", quarter_pair,
                           "deliberate test bug: the input pair at a quarter of its area, W and nf of M1 and M2\n"
                           "divided by four with their junction areas and perimeters, in the generated schematic of\n"
                           "the pair; the input_noise and offset_sigma rows must fail\n"),
    "rbias_doubled.patch": ("cells/rbias.spice", doubled_resistor,
                            "deliberate test bug: the beta-multiplier resistor RB at twice its sized length, in the\n"
                            "generated schematic of rbias; the unity_gain_frequency row must fail, and the reference\n"
                            "current must leave its 5 % bound against the sizing\n"),
    "cc_halved.patch": ("cells/ccomp.spice", halved_cc,
                        "deliberate test bug: half of the MIM units of Cc1 and Cc2 left out of the generated\n"
                        "schematic of ccomp, so Cc is halved; the phase_margin row must fail\n"),
    "startup_removed.patch": ("cells/bias.spice", without_injector,
                              "deliberate test bug: the start-up injector MS2 left out of the generated schematic of\n"
                              "bias, so the beta multiplier has no way out of its zero-current state; the startup row\n"
                              "must fail\n"),
}


def main():
    for name, (path, edit, note) in PATCHES.items():
        lines = (ROOT / path).read_text().splitlines()
        changed = edit(lines)
        if changed == lines:
            raise SystemExit(f"{name}: the edit changes nothing in {path}")
        diff = difflib.unified_diff([line + "\n" for line in lines], [line + "\n" for line in changed],
                                    f"a/{path}", f"b/{path}")
        (FAULTS / name).write_text(note + "\n" + "".join(diff))
        print(f"wrote {FAULTS / name}")


if __name__ == "__main__":
    main()
