import os
from pathlib import Path

import pytest

from icepole import check

SIZING = Path(os.environ.get("ICEPOLE_SIZING") or Path(__file__).resolve().parents[1] / "design" / "opamp.sizing.json")


@pytest.fixture(scope="module")
def sizing():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING}: no sizing; icepole size writes it, or ICEPOLE_SIZING names another", pytrace=False)
    return check.read_sizing(SIZING)
