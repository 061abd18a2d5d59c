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

    folder = ROOT / "build/netlist"
    assert netlist.main(["--sizes", str(ROOT / "design/pixel_fe/sizes.toml"), "--template", str(ROOT / "design/pixel_fe/pixel_fe.spice.in"),
                         "--out", str(folder / "pixel_fe.spice"), "--params", str(folder / "pixel_fe_sizes.spice"),
                         "--prelayout", str(folder / "pixel_fe_prelayout.spice")]) == 0
    return folder
