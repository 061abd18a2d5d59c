import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

# the tool refuses any other kit by name, and a login shell may name another one; the tests that check the
# refusal set PDK themselves
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built_netlists():
    """The netlists that the benches include, rendered once from the committed sizes."""
    from cochargesizer import netlist

    folder = ROOT / "build/pixel_fe"
    assert netlist.main(["--block", str(ROOT / "blocks/pixel_fe"), "--out", str(folder)]) == 0
    return folder
