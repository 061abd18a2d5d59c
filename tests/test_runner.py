import pytest

from conftest import ROOT

from cochargesizer import runner
from cochargesizer.runner import Job, RunError

QUIESCENT = ROOT / "blocks/pixel_fe/benches/quiescent.spice"
WANTED = ("vin_v", "current_na", "standby_na")


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


@pytest.fixture(scope="module")
def corners():
    return runner.corners(ROOT / runner.LIMITS)


# mismatch samples

def test_a_sample_repeats_and_two_samples_differ(corners, tmp_path):
    jobs = [Job(QUIESCENT, corners["tt"], tmp_path / name, WANTED, seed) for name, seed in (("first", 1), ("again", 1), ("other", 2))]
    first, again, other = runner.run_all(jobs, workers=3)
    assert all(first[key] == again[key] for key in WANTED)
    assert all(first[key] != other[key] for key in WANTED)


def test_nominal_run_draws_no_mismatch(corners, tmp_path):
    jobs = [Job(QUIESCENT, corners["tt"], tmp_path / name, WANTED) for name in ("one", "two")]
    one, two = runner.run_all(jobs)
    assert one == two
    deck = (tmp_path / "one" / "quiescent.spice").read_text()
    assert "mos_tt_mismatch" not in deck and ".option seed" not in deck


def test_results_keep_the_order_of_the_jobs(corners, tmp_path):
    jobs = [Job(QUIESCENT, corners[name], tmp_path / name, WANTED) for name in ("ff_hot", "ss_cold")]
    hot, cold = runner.run_all(jobs, workers=2)
    assert hot["current_na"] > cold["current_na"]


# failures name the run folder

def test_unknown_model_raises(corners, cases, tmp_path):
    with pytest.raises(RunError, match=str(tmp_path / "run")):
        runner.run(Job(cases / "runner_unknown_model.spice", corners["tt"], tmp_path / "run", ("v(in)",)))


def test_latched_operating_point_raises(corners, cases, tmp_path):
    extra = tuple((cases / "latched_in_high.spice").read_text().splitlines())
    with pytest.raises(RunError, match="exited with 1"):
        runner.run(Job(QUIESCENT, corners["tt"], tmp_path / "run", WANTED, extra=extra))


def test_missing_figure_raises(corners, tmp_path):
    with pytest.raises(RunError, match="no figure no_such_figure"):
        runner.run(Job(QUIESCENT, corners["tt"], tmp_path / "run", ("no_such_figure",)))


def test_time_out_raises(corners, tmp_path):
    with pytest.raises(RunError, match="ran past"):
        runner.run(Job(QUIESCENT, corners["tt"], tmp_path / "run", WANTED), minutes=0.0002)


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_pool_needs_a_whole_number_of_workers(corners, tmp_path, workers):
    with pytest.raises(RunError, match="whole number"):
        runner.run_all([Job(QUIESCENT, corners["tt"], tmp_path / "run", WANTED)], workers=workers)


def test_two_jobs_in_one_folder_fail(corners, tmp_path):
    job = Job(QUIESCENT, corners["tt"], tmp_path / "run", WANTED)
    with pytest.raises(RunError, match="share a run folder"):
        runner.run_all([job, job])
