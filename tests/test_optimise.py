import math
import shutil

import optuna
import pytest

from conftest import ROOT

from cochargesizer import netlist, optimise

TOY = ROOT / "tests" / "cases" / "toy_block"


def sizes():
    return netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")


@pytest.fixture
def toy(tmp_path):
    """A block folder of the front-end's sizes with the toy search and estimator."""
    folder = tmp_path / "toy_block"
    shutil.copytree(TOY, folder)
    shutil.copyfile(ROOT / "blocks/pixel_fe/sizes.toml", folder / "sizes.toml")
    return folder


def edited(folder, old, new):
    path = folder / "search.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run(folder, tmp_path, *extra):
    return optimise.main([str(folder), "--runs", str(tmp_path / "runs"), "--quiet", *extra])


def load(tmp_path, folder, name=None):
    storage = f"sqlite:///{tmp_path / 'runs' / folder.name}.db"
    return optuna.load_study(study_name=name or f"{folder.name}-seed1", storage=storage)


# search.toml

def test_front_end_search_reads():
    search = optimise.read_search(ROOT / "blocks/pixel_fe", sizes())
    assert [objective.figure for objective in search.objectives] == ["enc_e", "dispersion_e"]
    assert {"bias.ibias_na", "bias.idb_na", "bias.vth_step_v", "bias.vin_ref_v", "feedback.cf_ff", "device.M1.w",
            "device.M2.l", "device.M5.l", "device.M7.w", "device.M6.l", "device.M10.w", "device.M11.l",
            "device.Mf.w", "device.Mc.l"} <= {variable.key for variable in search.variables}
    assert search.reruns == ("ss_cold_0.05p", "ss_cold_0.5p", "ff_hot_0.05p", "ff_hot_0.5p")


def test_missing_search_fails(toy, capsys):
    (toy / "search.toml").unlink()
    with pytest.raises(optimise.SearchError, match="no such file"):
        optimise.read_search(toy, sizes())
    assert optimise.main([str(toy), "--quiet"]) == 1
    assert "search.toml: no such file" in capsys.readouterr().err


def test_garbled_search_fails(toy, cases):
    shutil.copyfile(cases / "search_garbled.toml", toy / "search.toml")
    with pytest.raises(optimise.SearchError, match="search.toml"):
        optimise.read_search(toy, sizes())


def test_bound_below_the_kit_minimum_fails(toy):
    edited(toy, 'key = "device.M1.w"\nlow = 0.15', 'key = "device.M1.w"\nlow = 0.145')
    with pytest.raises(optimise.SearchError, match="below the kit's least width of 0.15 um"):
        optimise.read_search(toy, sizes())


def test_length_at_the_kit_minimum_reads(toy):
    edited(toy, 'key = "device.M5.l"\nlow = 6.0', 'key = "device.M5.l"\nlow = 0.13')
    assert optimise.read_search(toy, sizes()).variables[-1].low == 0.13


def test_length_below_the_kit_minimum_fails(toy):
    edited(toy, 'key = "device.M5.l"\nlow = 6.0', 'key = "device.M5.l"\nlow = 0.125')
    with pytest.raises(optimise.SearchError, match="least length of 0.13 um"):
        optimise.read_search(toy, sizes())


def test_variable_that_the_sizes_lack_fails(toy):
    edited(toy, 'key = "device.M5.l"', 'key = "device.M55.l"')
    with pytest.raises(optimise.SearchError, match="the sizes file has no number at device.M55.l"):
        optimise.read_search(toy, sizes())


def test_length_off_the_kit_grid_fails(toy):
    edited(toy, 'high = 20.0\ngrid = 0.005', 'high = 20.0\ngrid = 0.007')
    with pytest.raises(optimise.SearchError, match="5 nm|0.005 um grid"):
        optimise.read_search(toy, sizes())


def test_log_scale_with_a_grid_fails(toy):
    edited(toy, 'scale = "log"', 'scale = "log"\ngrid = 0.1')
    with pytest.raises(optimise.SearchError, match="log scale takes no grid"):
        optimise.read_search(toy, sizes())


def test_unknown_key_fails(toy):
    edited(toy, 'estimator = "estimate.py"', 'estimator = "estimate.py"\nbudget = 3')
    with pytest.raises(optimise.SearchError, match="unknown key budget"):
        optimise.read_search(toy, sizes())


def test_constraint_at_an_unknown_point_fails(toy):
    edited(toy, 'at = ["tt"]', 'at = ["tt_hot"]')
    with pytest.raises(optimise.SearchError, match="list of points"):
        optimise.read_search(toy, sizes())


# graded constraints and ranking

def test_violation_just_past_each_bound():
    window = optimise.Constraint("threshold_e", ("tt",), 150.0, 190.0)
    assert window.violation(190.0) <= 0 and window.violation(150.0) <= 0
    assert window.violation(190.02) > 0 and window.violation(149.98) > 0
    assert window.violation(170.0) < 0
    assert window.violation(380.0) == pytest.approx(1.0)


def test_unmeasured_figure_is_the_largest_violation():
    window = optimise.Constraint("threshold_e", ("tt",), 150.0, 190.0)
    assert window.violation(None) == optimise.UNMEASURED and window.violation(math.nan) == optimise.UNMEASURED
    assert window.violation(1e9) == optimise.UNMEASURED


def test_reruns_not_run_are_violated():
    search = optimise.read_search(TOY, sizes())
    found = {"tt": {"current_na": 10.0, "area_um2": 320.0, "threshold_e": 170.0}}
    values = optimise.constraint_values(search, found, rerun=False)
    names = optimise.constraint_names(search)
    assert [name for name, value in zip(names, values) if value > 0] == [
        "current_na@ss_cold_0.05p", "current_na@ff_hot_0.5p", "threshold_e@ss_cold_0.05p", "threshold_e@ff_hot_0.5p"]
    assert optimise.first_feasible(search, found)


def record(number, values, constraints):
    return {"number": number, "values": values, "constraints": constraints}


@pytest.mark.parametrize("order", [1, -1])
def test_feasible_trial_ranks_ahead_of_a_better_infeasible_one(order):
    feasible, infeasible = record(0, [20.0, 15.0], [-0.1, 0.0]), record(1, [10.0, 5.0], [0.2, -0.5])
    assert [item["number"] for item in optimise.rank([feasible, infeasible][::order])] == [0, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_infeasible_trials_rank_by_their_violation(order):
    less, more = record(3, [30.0, 30.0], [0.1, 0.05]), record(4, [10.0, 10.0], [0.3, -1.0])
    assert [item["number"] for item in optimise.rank([less, more][::order])] == [3, 4]


@pytest.mark.parametrize("order", [1, -1])
def test_dominated_trial_leaves_the_front(order):
    better, worse, other = record(0, [10.0, 10.0], [0.0]), record(1, [11.0, 10.5], [0.0]), record(2, [9.0, 12.0], [0.0])
    front = optimise.pareto([better, worse, other][::order])
    assert sorted(item["number"] for item in front) == [0, 2]
    assert [item["number"] for item in optimise.rank([better, worse, other][::order])][-1] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_best_text_names_the_least_enc(order):
    search = optimise.read_search(TOY, sizes())
    first, second = record(5, [12.0, 9.0], [0.0]), record(6, [11.0, 20.0], [0.0])
    assert "best trial 6: enc_e 11" in optimise.best_text(search, [first, second][::order])


def test_samplers_rank_by_the_constraints_that_a_trial_sets():
    study = optuna.create_study(directions=["minimize", "minimize"])

    def objective(trial):
        x = trial.suggest_float("x", 0, 1)
        trial.set_constraint("c", 0.5 - x)
        return x, 1 - x

    study.enqueue_trial({"x": 0.2})
    study.enqueue_trial({"x": 0.8})
    study.optimize(objective, n_trials=2)
    assert [trial.constraints for trial in study.trials] == [{"c": pytest.approx(0.3)}, {"c": pytest.approx(-0.3)}]


# the study

def test_study_enqueues_the_seed_first_and_records_every_trial(toy, tmp_path):
    assert run(toy, tmp_path, "--trials", "6", "--workers", "1") == 0
    study = load(tmp_path, toy)
    trials = study.trials
    assert len(trials) == 6 and trials[0].user_attrs.get("seed") and trials[0].params["device.M1.w"] == 0.5
    assert sum(1 for trial in trials if trial.user_attrs.get("seed")) == 1
    for trial in trials:
        if trial.state == optuna.trial.TrialState.COMPLETE:
            assert len(trial.values) == 2 and len(trial.user_attrs["constraints"]) == 7
            assert set(trial.constraints) == set(optimise.constraint_names(optimise.read_search(toy, sizes())))
    assert (tmp_path / "runs" / "toy_block-seed1" / "pareto.png").stat().st_size > 1000


def test_seed_that_fails_stops_the_study_before_its_first_trial(toy, tmp_path, capsys):
    estimator = toy / "estimate.py"
    estimator.write_text(estimator.read_text().replace('chosen["device"]["M1"]["w"] = 0.5', 'chosen["device"]["M99"]["w"] = 0.5'))
    assert run(toy, tmp_path, "--trials", "2", "--workers", "1") == 1
    assert "the estimator's seed failed, so the study has no first trial: KeyError: 'M99'" in capsys.readouterr().err
    assert len(load(tmp_path, toy).trials) == 0


def test_fault_of_the_tool_fails_the_trial_with_its_reason_and_the_study_goes_on(toy, tmp_path, capsys):
    edited(toy, "low = 2.0\nhigh = 5.5", "low = 5.1\nhigh = 5.5")
    assert run(toy, tmp_path, "--trials", "2", "--workers", "1", "--unseeded") == 0
    study = load(tmp_path, toy, "toy_block-seed1-unseeded")
    assert [trial.state for trial in study.trials] == [optuna.trial.TrialState.FAIL] * 2
    assert "ToyError: IBIAS" in study.trials[0].user_attrs["failure"]
    out = capsys.readouterr().out
    assert "2 trials: 0 complete, 0 feasible at every point, 2 failed" in out and "planted fault of the tool" in out


def test_unmeasured_figure_completes_the_trial_as_a_violation(toy, tmp_path):
    edited(toy, "low = 0.08\nhigh = 0.16", "low = 0.08\nhigh = 0.085")
    assert run(toy, tmp_path, "--trials", "1", "--workers", "1", "--unseeded") == 0
    trial = load(tmp_path, toy, "toy_block-seed1-unseeded").trials[0]
    assert trial.state == optuna.trial.TrialState.COMPLETE
    assert trial.constraints["threshold_e@tt"] == optimise.UNMEASURED and not trial.user_attrs["rerun"]


def test_resumed_study_continues_its_count_without_repeating_its_first_points(toy, tmp_path):
    assert run(toy, tmp_path, "--trials", "3", "--workers", "1") == 0
    assert run(toy, tmp_path, "--trials", "5", "--workers", "1") == 0
    trials = load(tmp_path, toy).trials
    assert len(trials) == 5 and sum(1 for trial in trials if trial.user_attrs.get("seed")) == 1
    first = [trial.params for trial in trials[:3]]
    assert all(trial.params not in first for trial in trials[3:])

    # a fresh study of five trials draws its second point where the resumed one would have replayed it
    fresh = tmp_path / "fresh"
    shutil.copytree(toy, fresh / "toy_block")
    assert optimise.main([str(fresh / "toy_block"), "--runs", str(fresh / "runs"), "--quiet", "--trials", "5", "--workers", "1"]) == 0
    again = optuna.load_study(study_name="toy_block-seed1", storage=f"sqlite:///{fresh / 'runs' / 'toy_block'}.db").trials
    assert [trial.params for trial in again[:3]] == first
    assert again[3].params != trials[3].params


def test_resumed_study_with_another_search_is_refused(toy, tmp_path, capsys):
    assert run(toy, tmp_path, "--trials", "1", "--workers", "1") == 0
    edited(toy, "high = 20.0", "high = 19.0")
    assert run(toy, tmp_path, "--trials", "2", "--workers", "1") == 1
    assert "was started with another search_digest" in capsys.readouterr().err


def test_parallel_trials_run_the_budget_once(toy, tmp_path):
    assert run(toy, tmp_path, "--trials", "6", "--workers", "2", "--parallel-trials", "2") == 0
    trials = load(tmp_path, toy).trials
    assert sorted(trial.number for trial in trials) == list(range(6))
    assert all(trial.state.is_finished() for trial in trials) and sum(1 for trial in trials if trial.user_attrs.get("seed")) == 1
    assert len({tuple(sorted(trial.params.items())) for trial in trials}) == 6


def test_finished_study_runs_nothing_more(toy, tmp_path):
    assert run(toy, tmp_path, "--trials", "2", "--workers", "1") == 0
    assert run(toy, tmp_path, "--trials", "2", "--workers", "1") == 0
    assert len(load(tmp_path, toy).trials) == 2


def test_apply_writes_the_trial_into_the_sizes(toy, tmp_path, capsys):
    assert run(toy, tmp_path, "--trials", "3", "--workers", "1") == 0
    trial = load(tmp_path, toy).trials[2]
    assert run(toy, tmp_path, "--apply", "2") == 0
    written = netlist.read_sizes(toy / "sizes.toml")
    assert written["device"]["M5"]["l"] == pytest.approx(trial.params["device.M5.l"])
    assert written["bias"]["ibias_na"] == pytest.approx(trial.params["bias.ibias_na"], rel=1e-5)
    text = (toy / "sizes.toml").read_text()
    assert text.startswith("# sizes of trial 2 of the study toy_block-seed1")
    assert "# Cf, drawn as two parallel Metal2 wires between OUTA and IN" in text and "sized by hand" not in text
    assert "wrote trial 2's point" in capsys.readouterr().out


def test_apply_of_a_failed_trial_is_refused(toy, tmp_path, capsys):
    edited(toy, "low = 2.0\nhigh = 5.5", "low = 5.1\nhigh = 5.5")
    assert run(toy, tmp_path, "--trials", "1", "--workers", "1") == 0
    before = (toy / "sizes.toml").read_text()
    assert run(toy, tmp_path, "--apply", "0") == 1
    assert "trial 0 of the study toy_block-seed1 is fail" in capsys.readouterr().err
    assert (toy / "sizes.toml").read_text() == before


def test_costs_name_the_first_feasible_trial(toy, tmp_path):
    assert run(toy, tmp_path, "--trials", "8", "--workers", "1") == 0
    study = load(tmp_path, toy)
    lines, found = optimise.costs(study)
    feasible = [trial.number for trial in study.trials if trial.user_attrs.get("feasible")]
    assert feasible and found["first_feasible"] == feasible[0] and found["first_feasible_count"] == feasible[0] + 1
    assert any(line.startswith(f"first trial feasible at every point: trial {feasible[0]},") for line in lines)


def test_costs_without_their_records_say_so():
    study = optuna.create_study(directions=["minimize", "minimize"])
    study.optimize(lambda trial: (trial.suggest_float("x", 0, 1), 1.0), n_trials=1)
    assert optimise.costs(study) == (["the cost of the trials is not recorded for every trial"], {})


@pytest.mark.parametrize("values, middle", [([3.0, 1.0, 2.0], 2.0), ([1.0, 2.0, 3.0], 2.0), ([4.0, 1.0], 2.5), ([1.0, 4.0], 2.5)])
def test_median_in_either_order(values, middle):
    assert optimise.median(values) == middle


def test_reseed_differs_for_a_resumed_study():
    assert optimise.reseed(1, 0) == 1
    assert len({optimise.reseed(1, done) for done in range(1, 50)}) == 49


# the front-end

@pytest.fixture(scope="module")
def short_study(tmp_path_factory, built_netlists):
    """Three trials of the front-end's study on two workers, as CI runs it."""
    runs = tmp_path_factory.mktemp("runs")
    assert optimise.main(["pixel_fe", "--runs", str(runs), "--quiet", "--trials", "3", "--workers", "2"]) == 0
    return optuna.load_study(study_name="pixel_fe-seed1", storage=f"sqlite:///{runs / 'pixel_fe'}.db")


def test_short_study_of_the_front_end_completes_its_trials(short_study):
    trials = short_study.trials
    assert len(trials) == 3 and trials[0].user_attrs["seed"]
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in trials)
    for trial in trials:
        assert len(trial.values) == 2 and all(value > 0 for value in trial.values)
        assert trial.user_attrs["seconds"]["first"] > 0


def test_one_seed_gives_the_same_trials_on_one_and_two_cores(short_study, tmp_path):
    assert optimise.main(["pixel_fe", "--runs", str(tmp_path), "--quiet", "--trials", "2", "--workers", "1"]) == 0
    again = optuna.load_study(study_name="pixel_fe-seed1", storage=f"sqlite:///{tmp_path / 'pixel_fe'}.db").trials
    assert [trial.params for trial in again] == [trial.params for trial in short_study.trials[:2]]
    assert [trial.values for trial in again] == [trial.values for trial in short_study.trials[:2]]


def test_deck_that_fails_fails_the_trial(tmp_path, built_netlists, capsys):
    block = tmp_path / "pixel_fe"
    shutil.copytree(ROOT / "blocks/pixel_fe", block)
    deck = block / "benches" / "gain.spice"
    deck.write_text(deck.read_text().replace(".include rest.spice", ".include rest_absent.spice"))
    assert optimise.main([str(block), "--runs", str(tmp_path / "runs"), "--quiet", "--trials", "1", "--workers", "2",
                          "--unseeded"]) == 0
    trial = optuna.load_study(study_name="pixel_fe-seed1-unseeded", storage=f"sqlite:///{tmp_path / 'runs' / 'pixel_fe'}.db").trials[0]
    assert trial.state == optuna.trial.TrialState.FAIL
    assert "gain" in trial.user_attrs["failure"] and "EstimateError" in trial.user_attrs["failure"]
