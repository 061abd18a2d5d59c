import importlib.util
import math

import pytest

from conftest import ROOT

from cochargesizer import netlist, optimise, runner

spec = importlib.util.spec_from_file_location("estimators", ROOT / "study/estimators.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.mark.parametrize("estimate, reference, inside", [(12.5, 10.0, True), (12.51, 10.0, False), (7.5, 10.0, True),
                                                         (7.49, 10.0, False)])
def test_relative_tolerance_just_past_its_limit(estimate, reference, inside):
    assert study.within("relative", 0.25, estimate, reference) is inside


@pytest.mark.parametrize("estimate, reference, inside", [(180.0, 170.0, True), (180.01, 170.0, False), (160.0, 170.0, True),
                                                         (159.99, 170.0, False)])
def test_absolute_tolerance_just_past_its_limit_in_both_senses(estimate, reference, inside):
    assert study.within("absolute", 10.0, estimate, reference) is inside


@pytest.mark.parametrize("estimate, reference", [(None, 10.0), (10.0, None), (math.nan, 10.0), (10.0, math.inf), (1.0, 0.0)])
def test_missing_or_garbled_figure_is_never_within(estimate, reference):
    assert not study.within("relative", 0.25, estimate, reference)


def test_deviation_keeps_its_sign():
    assert study.deviation("relative", 7.38, 9.5) == "-22.3 %"
    assert study.deviation("absolute", 176.0, 174.0) == "+2.0 e-"


def test_failed_sample_fails_the_sigma(tmp_path, built_netlists):
    estimator = optimise.load_estimator(ROOT / "blocks/pixel_fe/estimate.py")
    benches = estimator.prepare(netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml"), tmp_path / "mc")
    deck = benches / "threshold.spice"
    deck.write_text(deck.read_text().replace(".include rest.spice", ".include rest_absent.spice"))
    corner = runner.corners(str(ROOT / "signoff/pixel_fe.limits.toml"))["tt"]
    with pytest.raises(study.StudyError, match="a mismatch sample failed"):
        study.monte_carlo(benches, corner, tmp_path / "runs", 1, samples=2)
