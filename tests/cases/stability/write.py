import json
import shutil
import sys
from pathlib import Path

from icepole import causes, check, circuit, handcheck, isolated, stability
from icepole.model import Model

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
CORNER = "ff_hot"


# the devices of the committed sizing alone at ff_hot, as icepole check causes printed them, and the loop that its
# charges step and the loop bench give there
def main(build=ROOT / "build"):
    sizing = check.read_sizing(ROOT / "design" / "opamp.sizing.json")
    printed = build / "check" / "causes" / "isolated" / CORNER / isolated.PRINTED
    parsed = isolated.parse(printed.read_text(), str(printed))
    figures = {name: isolated.totals(parsed[name]) for name in circuit.DEVICES}

    model = Model(sizing, build / "tables")
    schematic, rb = causes.schematic_passives(model, CORNER)
    terminals = {name: causes.WHOLE[name] for name in stability.FOLLOWER}
    network = causes.charge_network(figures, terminals, causes.WHOLE_GROUNDS, schematic, rb, substrate=True)
    charges = causes.network_margins(network, CORNER)
    values = handcheck.bench_folder(build / "signoff", "loop") / "values.csv"
    bench = handcheck.read_values(values, {key: unit for key, unit, _, _ in causes.LOOP}, list(sizing["corners"]))

    case = {
        "case": CORNER,
        "passives": {key: float(value) for key, value in schematic.items()},
        "charges": {key: getattr(charges, attribute) / (1e6 if unit == "MHz" else 1.0)
                    for key, unit, attribute, _ in causes.LOOP},
        "bench": {key: bench[key][CORNER] for key, _, _, _ in causes.LOOP},
    }
    shutil.copyfile(printed, HERE / f"{CORNER}.txt")
    (HERE / f"{CORNER}.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
