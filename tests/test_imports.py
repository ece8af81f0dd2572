import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def modules_after(statement):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    script = f"import sys\n{statement}\nprint('\\n'.join(sys.modules))"
    run = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return set(run.stdout.split())


@pytest.mark.parametrize("module", ["icepole.tables", "icepole.plots"])
def test_a_loader_does_not_load_the_sweep(module):
    loaded = modules_after(f"import {module}")
    assert module in loaded
    assert "icepole.characterise" not in loaded


def test_the_cross_check_loads_the_sweep():
    assert "icepole.characterise" in modules_after("import icepole.crosscheck")
