"""The one kit: PDK names it or is unset, and any other kit is refused by name, in one line, by make and by every entry point."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

from cochargesizer import area, cli, coupling, handmodel, kit, netlist, noise, scurve, static_noise


def environment(pdk):
    found = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if pdk is None:
        found.pop("PDK", None)
    else:
        found["PDK"] = pdk
    return found


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


@pytest.mark.parametrize("pdk", [None, "", "ihp-sg13g2"])
def test_unset_or_own_kit_passes(monkeypatch, pdk):
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    assert kit.check_environment() == "ihp-sg13g2"


@pytest.mark.parametrize("pdk", ["nokit", "sky130A"])
def test_other_kit_is_refused_by_name(monkeypatch, pdk):
    monkeypatch.setenv("PDK", pdk)
    with pytest.raises(kit.KitError, match=f"PDK={pdk} .*set PDK=ihp-sg13g2"):
        kit.check_environment()
    with pytest.raises(kit.KitError, match=pdk):
        kit.root()
    with pytest.raises(kit.KitError, match=pdk):
        coupling.sidewall_coefficient()


@pytest.mark.parametrize("main, argv", [
    (netlist.main, ["--out", "{tmp}/out"]),
    (cli.main, ["netlist", "--out", "{tmp}/out"]),
    (coupling.main, ["--netlist", str(ROOT / "tests/cases/coupling_magic.spice")]),
    (static_noise.main, ["--folder", "{tmp}/run"]),
    (noise.main, ["--netlist", str(ROOT / "tests/cases/noise_magic.spice"), "--folder", "{tmp}/run", "--corner", "tt"]),
    (handmodel.main, []),
    (scurve.main, [str(ROOT / "tests/cases/scurve_step.txt")]),
    (area.main, []),
])
def test_every_entry_point_refuses_another_kit(monkeypatch, tmp_path, capsys, main, argv):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK", "nokit")
    assert main([word.format(tmp=tmp_path) for word in argv]) == 1
    captured = capsys.readouterr()
    line = one_line(captured.err)
    assert line.startswith("error: PDK=nokit") and "set PDK=ihp-sg13g2" in line, line
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("pdk", ["nokit", "sky130A"])
@pytest.mark.parametrize("module", [["cochargesizer.netlist"], ["cochargesizer", "netlist"]])
def test_netlist_module_refuses_another_kit(tmp_path, pdk, module):
    done = subprocess.run([sys.executable, "-m", *module, "--out", str(tmp_path / "out")], cwd=ROOT, env=environment(pdk),
                          capture_output=True, text=True)
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert pdk in line and "set PDK=ihp-sg13g2" in line, line
    assert list(tmp_path.iterdir()) == []


@pytest.fixture
def copy(tmp_path):
    """The parts of the project that make netlist and make gds read, copied, so that the build folder is the copy's."""
    folder = tmp_path / "project"
    for part in ("src/cochargesizer", "blocks"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    return folder


def make(folder, pdk, *targets):
    return subprocess.run(["make", "-C", str(folder), f"PYTHON={sys.executable}", *targets], env=environment(pdk),
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("pdk", ["nokit", "sky130A"])
def test_make_refuses_another_kit(copy, pdk):
    done = make(copy, pdk, "netlist", "gds")
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert f"PDK={pdk}" in line and "set PDK=ihp-sg13g2" in line, line
    assert not (copy / "build").exists()


def test_make_refuses_another_kit_on_its_command_line(copy):
    done = make(copy, "ihp-sg13g2", "netlist", "PDK=nokit")
    assert done.returncode != 0 and "PDK=nokit" in one_line(done.stderr)
    assert not (copy / "build").exists()


@pytest.mark.parametrize("pdk", [None, ""])
def test_make_takes_an_unset_pdk_for_the_kit(copy, pdk):
    done = make(copy, pdk, "netlist")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (copy / "build/pixel_fe").iterdir()) == \
        ["pixel_fe.spice", "pixel_fe_prelayout.spice", "pixel_fe_sizes.spice"]


def test_make_stops_on_sizes_without_cf_layer_and_leaves_the_build(copy):
    assert make(copy, "ihp-sg13g2", "netlist", "gds").returncode == 0
    build = {path: path.read_bytes() for path in (copy / "build").rglob("*") if path.is_file()}
    assert len(build) == 4
    shutil.copy(ROOT / "tests/cases/no_cf_layer.toml", copy / "blocks/pixel_fe/sizes.toml")
    done = make(copy, "ihp-sg13g2", "netlist", "gds")
    assert done.returncode != 0
    assert "blocks/pixel_fe/sizes.toml: no feedback.layer" in done.stderr
    assert {path: path.read_bytes() for path in (copy / "build").rglob("*") if path.is_file()} == build
