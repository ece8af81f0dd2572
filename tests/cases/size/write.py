import re
from pathlib import Path

TARGETS = Path(__file__).resolve().parents[3] / "specs" / "opamp.targets.toml"


# each fault is one change to the live targets, so that the rest of the file stays valid as it grows
def _once(pattern, replacement, text):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{TARGETS}: {pattern} matches {count} times, not once")
    return changed


def _without_loop(text):
    start, end = text.index("[loop]\n"), text.index("[rows]\n")
    return text[:start] + text[end:]


FAULTS = {
    "garbled": lambda text: _once(r"^\[loop\]$", "[loop", text),
    "no_loop": _without_loop,
    "phase_margin_reversed": lambda text: _once(r"^phase_margin = \[(\S+), (\S+)\]", r"phase_margin = [\2, \1]", text),
    "unknown_design_corner": lambda text: _once(r'^design_corner = "[^"]*"', 'design_corner = "tt_warm"', text),
}


def write(folder, name):
    path = Path(folder) / f"{name}.toml"
    path.write_text(FAULTS[name](TARGETS.read_text()))
    return path
