import importlib.util

import pytest

from conftest import ROOT

from cochargesizer import netlist, runner

spec = importlib.util.spec_from_file_location("threshold_range", ROOT / "study/threshold_range.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture(scope="module")
def rendered():
    table = netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")
    return netlist.prelayout(netlist.render((ROOT / "blocks/pixel_fe/pixel_fe.spice.in").read_text(), table), table)


# uncompensated candidate

def test_uncompensated_moves_the_dump_and_restores_m12(rendered):
    text = study.uncompensated(rendered)
    assert "XM7 VSS OUTA n5 VDD " in text and "XM7 nf " not in text
    assert "\nXMf " not in text and "\nXMc " not in text
    assert study.M12 in text
    assert text.rstrip().endswith(".ends pixel_fe")


@pytest.mark.parametrize("start", [study.DUMP, *study.COMPENSATION])
def test_uncompensated_fails_without_a_line_it_changes(rendered, start):
    lines = [line for line in rendered.splitlines(keepends=True) if not line.startswith(start)]
    assert len(lines) == len(rendered.splitlines()) - 1
    with pytest.raises(study.StudyError, match=start.split()[0]):
        study.uncompensated("".join(lines))


def test_uncompensated_fails_with_a_line_twice(rendered):
    line = next(line for line in rendered.splitlines(keepends=True) if line.startswith(study.COMPENSATION[1]))
    with pytest.raises(study.StudyError, match="exactly one"):
        study.uncompensated(rendered.replace(line, line + line))


def test_uncompensated_sizes_match_its_netlist(rendered):
    sizes = study.uncompensated_sizes(netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml"))
    drawn = {netlist.device_of(name, sizes["device"]) for name, _ in netlist.INSTANCE.findall(study.uncompensated(rendered))}
    assert drawn == set(sizes["device"])


def test_uncompensated_benches_read_nf_as_vss():
    text = ".nodeset v(in)=0.67 v(xdut.nf)=0.25\nalter vcnf = v(xdut.nf)\nlet swing = v(outa) - v(xdut.nf)\n"
    assert study.nf_at_vss(text) == ".nodeset v(in)=0.67 v(xdut.nf)=0.25\nalter vcnf = 0\nlet swing = v(outa) - 0\n"


SENSOR = "Ileak in 0 {ileak}\n"


def test_sensor_parameter_makes_csensor_a_parameter():
    assert study.sensor_parameter(f"Csensor in 0 2f\n{SENSOR}") == f"Csensor in 0 {{csensor}}\n.param csensor=2f\n{SENSOR}"


def test_sensor_parameter_keeps_a_testbench_that_has_it():
    text = f".param vdd=1.2 csensor=2f\nCsensor in 0 {{csensor}}\n{SENSOR}"
    assert study.sensor_parameter(text) == text


@pytest.mark.parametrize("text", [f"Csensor in 0 2.5f\n{SENSOR}", f".param csensor=3f\nCsensor in 0 {{csensor}}\n{SENSOR}"])
def test_sensor_parameter_fails_without_the_sensor_line(text):
    with pytest.raises(study.StudyError, match="Csensor"):
        study.sensor_parameter(text)


# summary

@pytest.mark.parametrize("values", [{"a": 110.0, "b": 170.0, "c": 240.0}, {"c": 240.0, "b": 170.0, "a": 110.0},
                                    {"b": 170.0, "c": 240.0, "a": 110.0}])
def test_extremes_pick_the_least_and_the_greatest(values):
    assert study.extremes(values) == ("a", 110.0, "c", 240.0)


# whole study with a replaced runner

def threshold_e(name, place):
    """Unequal thresholds over the grid, equal for both candidates at tt so that the step still matches."""
    if place == "tt_1.2v_27c_0.2p":
        return 170.0
    spots = [corner.name for corner in study.grid()]
    return (125.0 if name == "compensated" else 90.0) + spots.index(place) if place in spots else 200.0


def fixed_figures(job):
    name, place, bench = job.deck.parents[3].name, job.folder.parent.name, job.folder.name
    figures = {"threshold_e": threshold_e(name, place), "threshold_2w_e": 160.0, "current_na": 22.5, "gain_mv_per_e": 1.25,
               "delay_ns": 300.0}
    return {key: figures[key] for key in job.wanted}


@pytest.fixture
def main(monkeypatch, tmp_path):
    """main of the study with ngspice found, the runner replaced and the hand model held to fixed figures."""
    def call(table, run, hand=lambda sizes, corners, stub: ({corner: (12.0, 9.0) for corner in corners}, "")):
        monkeypatch.setattr(study.shutil, "which", lambda name: f"/usr/bin/{name}")
        monkeypatch.setattr(runner, "run", run)
        monkeypatch.setattr(study, "hand", hand)
        return study.main(["--table", str(table), "--out", str(tmp_path / "runs")])
    return call


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "table" / "threshold_range.rst"
    path.parent.mkdir()
    path.write_text("the previous table\n")
    return path


def leftovers(path):
    return sorted(entry.name for entry in path.parent.iterdir() if entry.name.startswith("."))


def test_a_failed_point_keeps_the_table_and_exits_1(main, table, capsys):
    def run(job):
        if (job.deck.parents[3].name, job.folder.parent.name, job.folder.name) == ("uncompensated", "fs_1.32v_60c_0.5p", "threshold"):
            raise runner.RunError("ngspice exited with 1: Error: no charge up to 620 e- fired within the window")
        return fixed_figures(job)

    assert main(table, run) == 1
    assert table.read_text() == "the previous table\n"
    assert leftovers(table) == []
    failures = [line for line in capsys.readouterr().err.splitlines() if line.startswith("failed:")]
    assert failures == ["failed: uncompensated fs_1.32v_60c_0.5p threshold: ngspice exited with 1: Error: no charge up to 620 e- fired within the window"]


def test_a_step_that_no_longer_matches_keeps_the_table(main, table, capsys):
    def run(job):
        figures = fixed_figures(job)
        if job.deck.parents[3].name == "uncompensated" and job.folder.parent.name == "tt_1.2v_27c_0.2p":
            figures = {key: value + 6 for key, value in figures.items()}
        return figures

    assert main(table, run) == 1
    assert table.read_text() == "the previous table\n"
    assert "--find-step" in capsys.readouterr().err


def test_every_point_rewrites_the_table(main, table, tmp_path):
    calls = []

    def run(job):
        calls.append(job)
        return fixed_figures(job)

    assert main(table, run) == 0
    assert len(calls) == 2 * (40 + 1 + 6 + 5 * 4)
    assert len({job.folder for job in calls}) == len(calls)
    uncompensated = [job for job in calls if job.deck.parents[3].name == "uncompensated"]
    assert all(f".param vth_step={study.UNCOMPENSATED_STEP_V:g}" in job.extra for job in uncompensated)
    assert not any("vth_step" in line for job in calls if job not in uncompensated for line in job.extra)
    assert sum(".param csensor=1.5f" in job.extra for job in calls) == 6

    text = table.read_text()
    assert text.startswith("..\n   generated by study/threshold_range.py; do not edit\n")
    assert leftovers(table) == []
    # the grid's first spot is the least and its last the greatest, 39 e- apart
    assert "   * - compensated\n     - 125\n     - tt, 1.08 V, -30 C, 0.05 pA\n     - 164\n     - fs, 1.32 V, 60 C, 0.5 pA\n     - 1.31\n" in text
    assert "   * - uncompensated\n     - 90\n     - tt, 1.08 V, -30 C, 0.05 pA\n     - 129\n     - fs, 1.32 V, 60 C, 0.5 pA\n     - 1.43\n" in text
    assert "   * - ss\n     - 1.32\n     - 137\n     - 138\n     - 139\n     - 140\n" in text
    assert "   * - tt\n     - compensated\n     - 200\n     - 170\n     - 200\n" in text
    assert "   * - ss_cold\n     - compensated\n     - 200\n     - 133\n     - 200\n" in text
    assert "   * - Dispersion, hand model (e-)\n     - fs_hot\n     - 9.0\n     - 9.0\n" in text


def test_table_says_where_the_hand_model_is_not_updated(main, table):
    assert main(table, fixed_figures, lambda sizes, corners, stub: (None, f"{stub}: no .param k_db")) == 0
    text = table.read_text()
    assert text.count("     - hand model not updated\n     - no estimate\n") == 2 * 5
    assert "- compensated, hand model: blocks/pixel_fe/benches/bias_stub.spice: no .param k_db\n" in text


def test_hand_model_that_raises_gives_its_reason(monkeypatch, tmp_path):
    def refuse(*arguments, **options):
        raise study.handmodel.HandModelError("no fit for Mf")

    monkeypatch.setattr(study.handmodel, "stub_bias", lambda path: study.handmodel.Bias())
    monkeypatch.setattr(study.handmodel, "enc", refuse)
    assert study.hand({}, ["tt"], tmp_path / "stub.spice") == (None, "no fit for Mf")
