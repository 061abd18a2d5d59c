import functools
import math
import os
import statistics
import subprocess
import sys

import pytest

from conftest import ROOT

from cochargesizer import figures, scurve

MU = 170.0
SIGMA = 12.0
FIGURES = ("threshold_e", "enc_e", "enc_error_pct")


def spaced(spacing, count=8):
    return [MU + spacing * (index - (count - 1) / 2) for index in range(count)]


# eight charges at sigma/2 with 16 trials, and at sigma with 200 trials
FORMS = {"short": (spaced(SIGMA / 2), 16), "long": (spaced(SIGMA), 200)}


def drawn(form, seed):
    charges, trials = FORMS[form]
    return scurve.fit(charges, scurve.synthetic(MU, SIGMA, charges, trials, seed), [trials] * len(charges))


@functools.cache
def ensemble(form):
    return [drawn(form, seed) for seed in range(200)]


def pulls(fits):
    return [(fit.mu - MU) / fit.mu_error for fit in fits], [(fit.sigma - SIGMA) / fit.sigma_error for fit in fits]


# recovery

@pytest.mark.parametrize("form, seed", [(form, seed) for form in FORMS for seed in range(1, 13)])
def test_recovers_mu_and_sigma(form, seed):
    fit = drawn(form, seed)
    assert abs(fit.mu - MU) < 2.5 * fit.mu_error
    assert abs(fit.sigma - SIGMA) < 2.5 * fit.sigma_error


@pytest.mark.parametrize("form", FORMS)
def test_coverage_over_200_seeds(form):
    for pull in pulls(ensemble(form)):
        inside = sum(abs(value) < 1 for value in pull) / len(pull)
        assert 0.55 < inside < 0.80
        assert sum(abs(value) < 2.5 for value in pull) / len(pull) > 0.94


@pytest.mark.parametrize("form", FORMS)
def test_errors_match_the_spread_of_200_curves(form):
    fits = ensemble(form)
    sigma_ratio = statistics.stdev(fit.sigma for fit in fits) / statistics.fmean(fit.sigma_error for fit in fits)
    mu_ratio = statistics.stdev(fit.mu for fit in fits) / statistics.fmean(fit.mu_error for fit in fits)
    assert 0.77 < sigma_ratio < 1.3
    assert 0.77 < mu_ratio < 1.3


def test_errors_are_the_inverse_of_the_observed_information():
    charges, trials = FORMS["short"]
    hits = scurve.synthetic(MU, SIGMA, charges, trials, 1)
    counts = [trials] * len(charges)
    fit = scurve.fit(charges, hits, counts)

    def value(mu, sigma):
        return scurve.log_likelihood(mu, sigma, charges, hits, counts)

    # central differences of the log-likelihood in (mu, sigma)
    step_mu, step_sigma = 1e-3 * fit.mu_error, 1e-3 * fit.sigma_error
    centre = value(fit.mu, fit.sigma)
    d_mu = (value(fit.mu + step_mu, fit.sigma) - value(fit.mu - step_mu, fit.sigma)) / (2 * step_mu)
    d_sigma = (value(fit.mu, fit.sigma + step_sigma) - value(fit.mu, fit.sigma - step_sigma)) / (2 * step_sigma)
    mu_mu = (value(fit.mu + step_mu, fit.sigma) - 2 * centre + value(fit.mu - step_mu, fit.sigma)) / step_mu ** 2
    sigma_sigma = (value(fit.mu, fit.sigma + step_sigma) - 2 * centre + value(fit.mu, fit.sigma - step_sigma)) / step_sigma ** 2
    mu_sigma = (value(fit.mu + step_mu, fit.sigma + step_sigma) - value(fit.mu + step_mu, fit.sigma - step_sigma)
                - value(fit.mu - step_mu, fit.sigma + step_sigma) + value(fit.mu - step_mu, fit.sigma - step_sigma)) / (4 * step_mu * step_sigma)

    assert abs(d_mu) * fit.mu_error < 1e-6
    assert abs(d_sigma) * fit.sigma_error < 1e-6
    determinant = mu_mu * sigma_sigma - mu_sigma ** 2
    assert fit.mu_error == pytest.approx(math.sqrt(-sigma_sigma / determinant), rel=1e-4)
    assert fit.sigma_error == pytest.approx(math.sqrt(-mu_mu / determinant), rel=1e-4)
    assert fit.sigma_error_pct == pytest.approx(100 * fit.sigma_error / fit.sigma)


def test_point_order_does_not_matter():
    charges = [150, 158, 171, 183, 190]
    hits = [1, 4, 9, 27, 16]
    trials = [16, 20, 16, 32, 16]
    forward = scurve.fit(charges, hits, trials)
    assert scurve.fit(charges[::-1], hits[::-1], trials[::-1]) == forward
    order = [3, 0, 4, 2, 1]
    assert scurve.fit(*([values[index] for index in order] for values in (charges, hits, trials))) == forward


def test_synthetic_is_fixed_by_its_seed():
    charges, trials = FORMS["short"]
    assert scurve.synthetic(MU, SIGMA, charges, trials, 7) == scurve.synthetic(MU, SIGMA, charges, trials, 7)
    assert scurve.synthetic(MU, SIGMA, [100, 240], [3, 5], 1) == [0, 5]


# tails

@pytest.mark.parametrize("z", [-30.001, -31.0, -34.0, -37.0])
def test_tail_series_matches_erfc(z):
    assert scurve.log_cdf(z) == pytest.approx(math.log(0.5 * math.erfc(-z / math.sqrt(2))), rel=1e-12)


def test_far_tails_stay_finite():
    assert scurve.log_cdf(-1000.0) == pytest.approx(-0.5e6 - math.log(1000 * math.sqrt(2 * math.pi)) + math.log1p(-1e-6), rel=1e-14)
    assert scurve.log_cdf(1000.0) == 0.0
    assert math.isfinite(scurve.log_likelihood(MU, SIGMA, [MU + 40 * SIGMA], [0], [16]))
    assert math.isfinite(scurve.log_likelihood(MU, SIGMA, [MU - 40 * SIGMA], [16], [16]))


def test_points_far_out_at_0_and_100_pct_change_nothing():
    charges, hits, trials = [150, 160, 170, 180, 190], [0, 3, 8, 13, 16], [16] * 5
    near = scurve.fit(charges, hits, trials)
    far = scurve.fit(charges + [-1000, 1000], hits + [0, 16], trials + [16, 16])
    assert far.mu == pytest.approx(near.mu, rel=1e-9)
    assert far.sigma == pytest.approx(near.sigma, rel=1e-6)
    assert far.sigma_error == pytest.approx(near.sigma_error, rel=1e-6)


# refusals

@pytest.mark.parametrize("charges, hits, trials, message", [
    ([140, 160, 180, 200], [0, 0, 16, 16], [16] * 4, "strictly between"),
    ([140, 150, 160, 170, 180], [0, 0, 5, 16, 16], [16] * 5, "strictly between"),
    ([150, 160, 170, 180], [0, 2, 5, 7], [16] * 4, "no point above"),
    ([150, 160, 170, 180], [9, 12, 16, 16], [16] * 4, "no point below"),
    ([150, 160, 170], [0, 3, 17], [16] * 3, "17 hits in only 16 trials"),
    ([150, 160, 170], [-1, 3, 15], [16] * 3, "negative hit count"),
    ([150, 160, 170], [0, 3.5, 15], [16] * 3, "not a whole number"),
    ([150, 160, 170], [0, 0, 15], [16, 0, 16], "0 trials"),
    ([150, 160, 170], [0, 0, 15], [16, -4, 16], "-4 trials"),
    ([150, math.nan, 170], [0, 3, 15], [16] * 3, "not finite"),
    ([150, math.inf, 170], [0, 3, 15], [16] * 3, "not finite"),
    ([150, 160, 160, 170], [0, 3, 5, 15], [16] * 4, "given twice"),
    ([150, 160, 170], [0, 3, 15], [16] * 4, "exactly one of each"),
    ([160, 170], [3, 13], [16] * 2, "at least 3"),
    ([150, 160, 170], [13, 3, 10], [16] * 3, "falls with charge"),
], ids=["step", "one_interior", "all_below", "all_above", "above_trials", "negative_hits", "fractional_hits",
        "zero_trials", "negative_trials", "nan_charge", "infinite_charge", "duplicate_charge", "mismatched_lengths",
        "two_points", "falling"])
def test_refused(charges, hits, trials, message):
    with pytest.raises(ValueError, match=message):
        scurve.fit(charges, hits, trials)


def test_no_convergence_within_the_iteration_limit_fails():
    with pytest.raises(ValueError, match="did not converge within 1 iterations"):
        scurve.fit([150, 160, 170, 180, 190], [0, 3, 8, 13, 16], [16] * 5, iterations=1)


# limits

def test_exactly_half_is_on_neither_side():
    charges = [150, 160, 170]
    with pytest.raises(ValueError, match="no point above"):
        scurve.fit(charges, [0, 3, 8], [16] * 3)
    assert scurve.fit(charges, [0, 3, 9], [16] * 3).sigma > 0
    with pytest.raises(ValueError, match="no point below"):
        scurve.fit(charges, [8, 13, 16], [16] * 3)
    assert scurve.fit(charges, [7, 13, 16], [16] * 3).sigma > 0


def test_two_interior_points_are_enough_and_one_is_not():
    charges = [150, 160, 170]
    assert scurve.fit(charges, [0, 3, 15], [16] * 3).sigma > 0
    with pytest.raises(ValueError, match="has 1,"):
        scurve.fit(charges, [0, 3, 16], [16] * 3)


def test_three_points_one_trial_and_full_counts_pass():
    assert scurve.fit([150, 160, 170], [0, 3, 15], [1, 16, 16]).sigma > 0
    assert scurve.fit([150, 160, 170], [0, 3, 16], [16, 16, 17]).sigma > 0
    with pytest.raises(ValueError, match="17 hits in only 16 trials"):
        scurve.fit([150, 160, 170], [0, 3, 17], [16, 16, 16])


# file and command line

def test_reads_the_threshold_file(cases):
    charges, hits, trials = scurve.read(cases / "scurve_threshold.txt")
    assert charges == spaced(SIGMA)
    assert hits == scurve.synthetic(MU, SIGMA, charges, 200, 3)
    assert trials == [200] * 8
    fit = scurve.fit(charges, hits, trials)
    assert abs(fit.mu - MU) < 2.5 * fit.mu_error
    assert abs(fit.sigma - SIGMA) < 2.5 * fit.sigma_error


@pytest.mark.parametrize("name, message", [
    ("scurve_garbled.txt", r"scurve_garbled.txt: line 4: hit count '8x' is not a whole number"),
    ("scurve_columns.txt", r"scurve_columns.txt: line 4: 2 columns, expected 3"),
    ("scurve_over.txt", r"scurve_over.txt: line 4: 17 hits in only 16 trials"),
    ("scurve_missing.txt", r"scurve_missing.txt: no such file"),
])
def test_bad_files_are_refused(cases, name, message):
    with pytest.raises(ValueError, match=message):
        scurve.read(cases / name)


def test_main_prints_the_figures(cases, capsys):
    path = cases / "scurve_threshold.txt"
    assert scurve.main([str(path)]) == 0
    printed = figures.parse(capsys.readouterr().out, FIGURES)
    fit = scurve.fit(*scurve.read(path))
    assert printed["threshold_e"] == pytest.approx(fit.mu, abs=1e-6)
    assert printed["enc_e"] == pytest.approx(fit.sigma, abs=1e-6)
    assert printed["enc_error_pct"] == pytest.approx(fit.sigma_error_pct, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("scurve_step.txt", "scurve_step.txt: the fit needs 2 points strictly between"),
    ("scurve_missing.txt", "scurve_missing.txt: no such file"),
])
def test_main_refuses_with_exit_1(cases, capsys, name, message):
    assert scurve.main([str(cases / name)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error:") and message in printed.err


def test_runs_as_module(cases):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "cochargesizer.scurve", str(cases / "scurve_threshold.txt")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert list(figures.parse(done.stdout, FIGURES)) == list(FIGURES)


def test_svg_draws_points_and_curves(tmp_path):
    charges = [150.0 + 5 * index for index in range(8)]
    hits = scurve.synthetic(170.0, 8.0, charges, 16, seed=2)
    result = scurve.fit(charges, hits, [16] * 8)
    path = scurve.svg({"tt": (charges, hits, [16] * 8, result)}, tmp_path / "curves.svg")
    text = path.read_text()
    assert text.startswith("<svg") and text.count("<circle") == 8 and text.count("<polyline") == 1
    assert f"mu {result.mu:.1f}" in text
