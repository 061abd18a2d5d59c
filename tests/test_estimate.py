import math

import pytest

from conftest import ROOT

from cochargesizer import coupling, handmodel, kit, netlist, optimise

estimate = optimise.load_estimator(ROOT / "blocks/pixel_fe/estimate.py")


def sizes():
    return netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")


def corners():
    return {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}


def test_clean_run_has_no_verdict():
    assert estimate.verdict(0, "threshold_e = 170\n", "run") is None


@pytest.mark.parametrize("text, said", [
    ("Error: operating point outside its window (latched loop)\n", "latched"),
    ("Error: no charge up to 620 e- fired within the window, so the search ended at its upper bound\n", "upper"),
    ("Error: every charge down to 20 e- fired within the window, so the search ended at its lower bound\n", "lower"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-07, timestep = 1.25e-22: trouble with node \"xdut.n4\"\n", "diverged"),
])
def test_verdicts_on_the_circuit(text, said):
    assert estimate.verdict(1, text, "run") == said


def test_unknown_error_is_a_fault_of_the_tool():
    with pytest.raises(estimate.EstimateError, match="could not find include file"):
        estimate.verdict(1, "Error: could not find include file rest_absent.spice\n", "run")


def test_exit_without_an_error_line_is_a_fault_of_the_tool():
    with pytest.raises(estimate.EstimateError, match="no error line"):
        estimate.verdict(1, "ngspice stopped\n", "run")


def test_points():
    found = corners()
    corner, extra = estimate.corner_of("ss_cold_0.05p", found)
    assert corner.name == "ss_cold" and extra == (".param ileak=0.05p",)
    assert estimate.corner_of("tt", found) == (found["tt"], ())
    for wrong in ("nokit_cold", "ss_cold_5p", "tt_"):
        with pytest.raises(estimate.EstimateError, match="no point"):
            estimate.corner_of(wrong, found)


def test_cf_takes_the_length_that_draws_it():
    table = estimate.apply(sizes(), {"feedback.cf_ff": 0.13, "device.M1.w": 0.4})
    per_um = coupling.hand_estimate(dict(table["feedback"], length_um=1.0))
    assert table["feedback"]["length_um"] == pytest.approx(0.13 / per_um, abs=0.005)
    netlist.check_feedback(table["feedback"], "applied")
    assert table["device"]["M1"]["w"] == 0.4 and sizes()["device"]["M1"]["w"] == 0.3


def test_dispersion_against_a_hand_calculation():
    table = sizes()
    found = {"threshold_e": 175.0, "threshold_offset_e": 185.0, "threshold_sink_e": 170.0, "threshold_reset_e": 183.0,
             "nf_charge_pa": 9.5}
    got = estimate.dispersion(table, found, corners()["tt"])
    # by hand: slopes of 1000 e-/V, -25 e- and 40 e- per unit; Pelgrom sigmas of the committed sizes at 27 C
    ut = 1.380649e-23 * 300.15 / 1.602177e-19
    n = 1.3

    def vt(a_mv, w, l):
        return a_mv * 1e-3 / math.sqrt(w * l)

    offset = math.sqrt(vt(2.2, 0.15, 14) ** 2 + vt(2.2, 0.15, 4) ** 2 + 2 * vt(2.2, 0.15, 6) ** 2
                       + (n * ut) ** 2 * ((0.004 / 0.15) ** 2 * 4))
    sunk = 9.5 * (0.3 / 4) / (4.8 / 2)
    covered = sunk / (sunk + 0.2)
    mirror = covered * math.hypot(math.hypot(vt(7.0, 4.8, 2), vt(7.0, 0.3, 4)), n * ut * math.hypot(0.004 / 4.8, 0.004 / 0.3))
    sink = math.hypot(math.sqrt(2) * vt(3.9, 0.3, 8) / (n * ut), math.sqrt(2) * 0.004 / 0.3)
    reset = math.hypot(math.sqrt(2) * vt(2.2, 0.15, 14) / (n * ut), math.sqrt(2) * 0.004 / 0.15)
    total = math.sqrt((1000 * offset) ** 2 + (1000 * mirror) ** 2 + (25 * sink) ** 2 + (40 * reset) ** 2)
    assert got["dispersion_e"] == pytest.approx(total, rel=1e-6)
    assert got["dispersion_offset_e"] == pytest.approx(1000 * offset, rel=1e-6)


@pytest.mark.parametrize("missing", ["threshold_offset_e", "nf_charge_pa"])
def test_dispersion_without_its_runs_is_not_measured(missing):
    found = {"threshold_e": 175.0, "threshold_offset_e": 185.0, "threshold_sink_e": 170.0, "threshold_reset_e": 183.0,
             "nf_charge_pa": 9.5}
    del found[missing]
    assert estimate.dispersion(sizes(), found, corners()["tt"]) == {}


@pytest.mark.parametrize("bound", [estimate.LOW_E, estimate.HIGH_E])
def test_dispersion_at_a_bisection_bound_is_not_measured(bound):
    found = {"threshold_e": bound, "threshold_offset_e": 185.0, "threshold_sink_e": 170.0, "threshold_reset_e": 183.0,
             "nf_charge_pa": 9.5}
    assert estimate.dispersion(sizes(), found, corners()["tt"]) == {}


def test_seed_is_the_hand_models():
    table = sizes()
    bias = handmodel.stub_bias(ROOT / "blocks/pixel_fe/benches/bias_stub.spice", table)
    assert estimate.seed(table, None) == handmodel.seed(table, bias)
