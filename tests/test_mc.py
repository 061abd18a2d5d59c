import math
import statistics

import pytest

from conftest import ROOT

from cochargesizer import mc, runner
from cochargesizer.mc import McError, Sample

THRESHOLDS = [100.0, 104.0, 110.0, 96.0, 90.0]


def measured(values, first=1):
    return [Sample(first + k, value, "ok") for k, value in enumerate(values)]


# statistics

def test_mean_and_sigma_with_their_errors_by_hand():
    summary = mc.summarise(measured(THRESHOLDS))
    sigma = math.sqrt(58.0)
    assert summary.mean == pytest.approx(100.0)
    assert summary.sigma == pytest.approx(sigma)
    assert summary.mean_error == pytest.approx(sigma / math.sqrt(5))
    assert summary.sigma_error == pytest.approx(sigma / math.sqrt(8))


@pytest.mark.parametrize("values", [THRESHOLDS, THRESHOLDS[::-1]])
def test_least_and_greatest_sample_in_both_orders(values):
    summary = mc.summarise(measured(values))
    assert summary.least.threshold_e == 90.0 and summary.greatest.threshold_e == 110.0
    assert summary.least.seed == 1 + values.index(90.0) and summary.greatest.seed == 1 + values.index(110.0)


def test_fit_of_the_scurve_over_pixels_agrees_with_the_sample():
    values = [statistics.NormalDist(170.0, 10.0).inv_cdf((k + 0.5) / 200) for k in range(200)]
    summary = mc.summarise(measured(values))
    assert summary.fit.mu == pytest.approx(summary.mean, abs=0.5)
    assert summary.fit.sigma == pytest.approx(summary.sigma, rel=0.05)


def test_scurve_points_fire_at_or_above_the_threshold():
    charges, hits, trials = mc.scurve_points([10.5, 12.0], margin=2)
    table = dict(zip(charges, hits))
    assert charges[0] == 8 and charges[-1] == 14
    assert (table[10], table[11], table[12]) == (0, 1, 2)
    assert set(trials) == {2}


@pytest.mark.parametrize("sigma, inside", [(10.99, True), (11.01, False), (9.01, True), (8.99, False)])
def test_sigma_just_past_the_reference_error_in_both_senses(sigma, inside):
    # 10 e over 51 samples has an error of 10 / sqrt(100) = 1 e
    assert mc.within_error(sigma, 10.0, 51) is inside


@pytest.mark.parametrize("reference", [(10.0, 1), (0.0, 40), (math.nan, 40)])
def test_reference_without_an_error_raises(reference):
    with pytest.raises(McError):
        mc.within_error(10.0, *reference)


# failed samples

def test_failed_sample_is_counted_and_named():
    samples = mc.read_samples(ROOT / "tests/cases/mc_one_failed.csv")
    summary = mc.summarise(samples)
    assert (summary.samples, summary.measured, [sample.seed for sample in summary.failed]) == (5, 4, [3])
    assert summary.mean == pytest.approx(statistics.fmean([170.5, 164.25, 181.0, 175.75]))
    text = mc.report_text(summary, [])
    assert "failed 1" in text and "seed 3: ngspice exited with 1" in text


def test_too_few_measured_samples_raise():
    samples = measured([170.0, 175.0]) + [Sample(3, None, "failed: latched")]
    with pytest.raises(McError, match="2 of 3 samples measured"):
        mc.summarise(samples)


def test_repeated_seed_raises():
    with pytest.raises(McError, match="twice"):
        mc.summarise(measured(THRESHOLDS) + measured([120.0]))


def test_report_of_a_run_with_a_failed_sample_exits_nonzero(tmp_path, capsys):
    (tmp_path / "thresholds.csv").write_text((ROOT / "tests/cases/mc_one_failed.csv").read_text())
    assert mc.main(["--report", str(tmp_path)]) == 1
    assert "1 of 5 samples failed" in capsys.readouterr().err
    assert "seed 3:" in (tmp_path / "summary.txt").read_text()
    assert (tmp_path / "histogram.png").stat().st_size > 1000 and (tmp_path / "scurve.png").stat().st_size > 1000


# the thresholds file

def test_thresholds_file_round_trip(tmp_path):
    samples = measured([170.25, 1 / 3]) + [Sample(3, None, "failed: upper")]
    mc.write_samples(tmp_path / "thresholds.csv", samples)
    assert mc.read_samples(tmp_path / "thresholds.csv") == samples


@pytest.mark.parametrize("case", ["mc_garbled_value", "mc_garbled_header", "mc_short_row", "mc_ok_without_value",
                                  "mc_failed_with_value", "mc_unknown_status", "mc_no_samples"])
def test_garbled_thresholds_file_raises(case):
    with pytest.raises(McError):
        mc.read_samples(ROOT / "tests/cases" / f"{case}.csv")


def test_missing_thresholds_file_fails(tmp_path, capsys):
    assert mc.main(["--report", str(tmp_path)]) == 1
    assert "thresholds.csv" in capsys.readouterr().err


# runs of the threshold bench

@pytest.fixture(scope="module")
def built(built_netlists):
    return built_netlists


def test_samples_run_and_a_failed_one_is_kept(built, tmp_path, monkeypatch, capsys):
    """Four samples of the real bench at tt, the third failed by a patched runner before it runs."""
    real = runner.run

    def failing(job, minutes=10):
        if job.seed == 3:
            raise runner.RunError(f"{job.folder}: planted failure of this test")
        return real(job, minutes)

    monkeypatch.setattr(runner, "run", failing)
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "mc"
    assert mc.main(["--samples", "4", "--workers", "2", "--folder", str(folder)]) == 1
    samples = mc.read_samples(folder / "thresholds.csv")
    assert [sample.seed for sample in samples] == [1, 2, 3, 4]
    assert [sample.measured for sample in samples] == [True, True, False, True]
    assert "planted failure" in samples[2].status
    assert all(100 < sample.threshold_e < 250 for sample in samples if sample.measured)
    assert "seed 3: " in (folder / "summary.txt").read_text()
    assert "1 of 4 samples failed" in capsys.readouterr().err


def test_missing_figure_fails_every_sample_and_keeps_the_earlier_outputs(built, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "mc"
    folder.mkdir()
    (folder / "summary.txt").write_text("an earlier run\n")
    assert mc.main(["--samples", "3", "--workers", "2", "--folder", str(folder), "--deck", "quiescent.spice", "--figure", "no_such_figure"]) == 1
    assert (folder / "summary.txt").read_text() == "an earlier run\n"
    samples = mc.read_samples(folder / "thresholds_unsummarised.csv")
    assert [sample.measured for sample in samples] == [False] * 3
    assert all("no figure no_such_figure" in sample.status for sample in samples)


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert mc.main(["--samples", "3", "--corner", "nocorner", "--folder", str(tmp_path)]) == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


def test_histogram_bins_hold_whole_steps_of_the_bisection():
    values = [150.0 + 0.5 * k for k in (0, 3, 4, 10, 31)]
    width, low = mc.bin_edges(values, 8.0)
    assert width == pytest.approx(2.0) and low == pytest.approx(149.75)
    assert mc.bin_edges(values, 1.0)[0] == pytest.approx(0.5)


def test_report_keeps_the_run_lines_of_the_earlier_summary(tmp_path):
    (tmp_path / "thresholds.csv").write_text((ROOT / "tests/cases/mc_one_failed.csv").read_text())
    (tmp_path / "summary.txt").write_text("threshold.spice of pixel_fe at tt, seeds 1 to 5\nngspice CPU time: 30 s\nsamples: 5\n")
    mc.main(["--report", str(tmp_path)])
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[:2] == ["threshold.spice of pixel_fe at tt, seeds 1 to 5", "ngspice CPU time: 30 s"]
    assert lines[2].startswith("summary rewritten from") and lines[3].startswith("samples: 5, measured 4, failed 1")
