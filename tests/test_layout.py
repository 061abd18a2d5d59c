import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

KLAYOUT = shutil.which("klayout")


def draw(sizes, netlist, out):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run([KLAYOUT, "-zz", "-r", str(ROOT / "layout/pixel_fe.py"), "-rd", f"sizes={sizes}", "-rd", f"netlist={netlist}",
                           "-rd", f"out={out}"], env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    from cochargesizer import netlist as render

    path = tmp_path_factory.mktemp("netlist") / "pixel_fe.spice"
    assert render.main(["--sizes", str(ROOT / "design/pixel_fe/sizes.toml"), "--template", str(ROOT / "design/pixel_fe/pixel_fe.spice.in"),
                        "--out", str(path), "--params", str(path.with_suffix(".param"))]) == 0
    return path


def test_klayout_is_installed():
    assert KLAYOUT, "klayout is not on PATH"


def test_missing_sizes_fail(netlist, tmp_path):
    done = draw(tmp_path / "none.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and not (tmp_path / "fe.gds").exists()


def test_sizes_that_differ_from_the_netlist_fail(netlist, tmp_path):
    text = re.sub(r"(\[device\.M1\]\ntype = \"nmos\"\nw = )[\d.]+", r"\g<1>0.45", (ROOT / "design/pixel_fe/sizes.toml").read_text())
    assert "w = 0.45" in text
    (tmp_path / "sizes.toml").write_text(text)
    done = draw(tmp_path / "sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and "differs" in done.stderr


def test_draws_the_cell(netlist, tmp_path):
    done = draw(ROOT / "design/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fe.gds").stat().st_size > 1000


def test_repeats_that_differ_from_the_netlist_fail(netlist, tmp_path):
    text = (ROOT / "design/pixel_fe/sizes.toml").read_text()
    block = text.split("[device.Mt]")[1].split("[device")[0]
    (tmp_path / "sizes.toml").write_text(text.replace(block, block.replace("repeats = 2\n", "")))
    done = draw(tmp_path / "sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and "Mt_1" in done.stderr
