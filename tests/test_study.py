"""The generators of study/ write their tables whole or not at all, and fail with their reasons. No ngspice run:
the n2 study's runner is replaced by fixed figures or a failure."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

from cochargesizer import runner


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"study/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


n2_stage = load("n2_stage")
layout_figures = load("layout_figures")


@pytest.fixture
def committed(tmp_path):
    """A copy of a committed table in tmp_path."""
    def copy(name):
        path = tmp_path / "table" / name
        path.parent.mkdir(exist_ok=True)
        shutil.copyfile(ROOT / "study" / name, path)
        return path
    return copy


def leftovers(path):
    return sorted(entry.name for entry in path.parent.iterdir() if entry.name.startswith("."))


# study/n2_stage.py

def fixed_figures(job):
    """Figures that tell each variant and corner apart, as runner.run returns them."""
    name, bench = job.deck.parents[3].name, job.deck.stem
    assert job.wanted == n2_stage.BENCHES[bench]
    i, j = list(n2_stage.VARIANTS).index(name), n2_stage.CORNERS.index(job.corner.name)
    figures = {"peaking_db": 0.04 + i, "midband_ratio": 1.11 + j / 100, "delay_ns": 100 + 10 * i + j, "threshold_e": 300 + i}
    return {key: figures[key] for key in job.wanted}


@pytest.fixture
def study(monkeypatch, tmp_path):
    """main of the n2 study with ngspice found and runner.run replaced by the given function."""
    def main(table, run):
        monkeypatch.setattr(n2_stage.shutil, "which", lambda name: f"/usr/bin/{name}")
        monkeypatch.setattr(runner, "run", run)
        return n2_stage.main(["--table", str(table), "--out", str(tmp_path / "runs")])
    return main


def test_study_without_ngspice_fails_before_any_run(committed, tmp_path):
    table = committed("n2_stage.rst")
    before = table.read_bytes()
    path = os.pathsep.join(folder for folder in os.environ.get("PATH", "").split(os.pathsep)
                           if folder and not shutil.which("ngspice", path=folder))
    done = subprocess.run([sys.executable, str(ROOT / "study/n2_stage.py"), "--table", str(table), "--out", str(tmp_path / "runs")],
                          env={**os.environ, "PATH": path}, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert len(done.stderr.splitlines()) == 1 and "ngspice" in done.stderr
    assert table.read_bytes() == before
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("error", [runner.RunError("ngspice exited with 1: Error: the response is nowhere real"),
                                   n2_stage.kit.KitError("cornerMOSlv.lib has no section mos_ss")])
def test_study_with_a_failed_point_fails_and_keeps_the_table(committed, study, capsys, error):
    table = committed("n2_stage.rst")
    before = table.read_bytes()

    def run(job):
        if (job.deck.parents[3].name, job.corner.name, job.deck.stem) == ("miller_2f", "ss_cold", "response"):
            raise error
        return fixed_figures(job)

    assert study(table, run) == 1
    assert table.read_bytes() == before
    assert leftovers(table) == []
    failures = [line for line in capsys.readouterr().err.splitlines() if line.startswith("failed:")]
    assert failures == [f"failed: miller_2f ss_cold response: {error}"]


def test_study_with_every_point_rewrites_the_table(committed, study):
    table = committed("n2_stage.rst")
    assert study(table, fixed_figures) == 0
    text = table.read_text()
    assert "no value" not in text and leftovers(table) == []
    cells = [line for line in text.splitlines() if line.startswith("     - ")]
    assert len(cells) == 1 + len(n2_stage.VARIANTS) + 12 + 60
    assert "   * - peaking (dB)\n     - tt\n     - 0.04\n     - 1.04\n     - 2.04\n     - 3.04\n     - 4.04\n" in text
    assert "   * - band centre over Cinj/Cf\n     - ff_hot\n" + "     - 1.13\n" * 5 in text
    assert "   * - 600 e- to OUTD at VDD/2 (ns)\n     - ss_cold\n     - 101\n     - 111\n     - 121\n     - 131\n     - 141\n" in text
    assert text.endswith("   * - noiseless threshold (e-)\n     - ff_hot\n     - 300\n     - 301\n     - 302\n     - 303\n     - 304\n")


@pytest.mark.parametrize("point, passes", [(("miller_0f", "tt", "loop"), True), (("miller_0f", "ss_cold", "loop"), False),
                                            (("miller_2f", "tt", "loop"), False)])
def test_only_the_listed_refusal_stands_in_the_table(committed, study, point, passes):
    # the loop bench's own refusal is a finding at the one listed point and a failure anywhere else
    table = committed("n2_stage.rst")
    before = table.read_bytes()

    def run(job):
        if (job.deck.parents[3].name, job.corner.name, job.deck.stem) == point:
            raise runner.RunError("Error: the response is nowhere real between 100 Hz and 10 MHz, so it has no band centre")
        return fixed_figures(job)

    assert study(table, run) == (0 if passes else 1)
    if passes:
        assert table.read_text().count("     - no band centre\n") == 2
    else:
        assert table.read_bytes() == before


def test_listed_point_with_another_error_fails(committed, study):
    table = committed("n2_stage.rst")

    def run(job):
        if (job.deck.parents[3].name, job.corner.name, job.deck.stem) == ("miller_0f", "tt", "loop"):
            raise runner.RunError("ngspice ran past 10 minutes")
        return fixed_figures(job)

    assert study(table, run) == 1


# study/layout_figures.py

FIGURES = ROOT / "study/figures"


@pytest.mark.parametrize("new", [ROOT / "tests/cases/layout_figures_garbled.csv", ROOT / "tests/cases/absent.csv"])
def test_layout_table_with_a_bad_values_file_fails_and_keeps_the_table(committed, new):
    table = committed("layout_figures.rst")
    before = table.read_bytes()
    with pytest.raises(SystemExit, match="not a number|No such file") as failure:
        layout_figures.main([str(FIGURES / "values_2d6686c.csv"), str(new), "--out", str(table)])
    assert "left as it was" in str(failure.value)
    assert table.read_bytes() == before
    assert leftovers(table) == []


def test_layout_table_is_rewritten_whole_from_its_own_command(committed, monkeypatch):
    """The committed table's command, with another --out, writes the same table."""
    table = committed("layout_tracks.rst")
    table.write_text("an older table\n")
    monkeypatch.chdir(ROOT)
    assert layout_figures.main(["study/figures/values_series.csv", "study/figures/values_tracks.csv",
                                "--labels", "series repeats", "track grid", "--out", str(table)]) == 0
    assert table.read_text().replace(str(table), "study/layout_tracks.rst") == (ROOT / "study/layout_tracks.rst").read_text()
    assert leftovers(table) == []
