import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("resized", ROOT / "study/resized.py")
resized = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resized)


@pytest.mark.parametrize("value, inside", [(24.99, True), (25.01, False)])
def test_margin_just_past_an_upper_bound(value, inside):
    assert (resized.margin(value, None, 25) >= 0) is inside


@pytest.mark.parametrize("value, inside", [(100.01, True), (99.99, False), (249.99, True), (250.01, False)])
def test_margin_just_past_either_end_of_a_window(value, inside):
    assert (resized.margin(value, 100, 250) >= 0) is inside


def test_margin_by_hand():
    assert resized.margin(225.0, 100, 250) == pytest.approx(0.1)
    assert resized.margin(110.0, 100, 250) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    values = dict(list({("threshold", "tt"): 170.0, ("threshold", "ff_hot"): 230.0, ("threshold", "ss_cold"): 130.0}.items())[::order])
    assert resized.worst(values, "threshold", 100, 250)[1:] == ("ff_hot", 230.0)


def test_least_margin_first_whichever_design_holds_it():
    limits = {"enc": (None, 25, False), "current": (None, 30, False)}
    hand = {("enc", "tt"): 20.0, ("current", "tt"): 24.0}
    study = {("enc", "tt"): 15.0, ("current", "tt"): 29.0}
    assert [entry[1] for entry in resized.margins(hand, study, limits)] == ["current", "enc"]
    assert [entry[1] for entry in resized.margins(study, hand, limits)] == ["current", "enc"]


def test_point_drops_the_supply_and_the_statistic():
    assert resized.point("tt vdd=1.2") == "tt"
    assert resized.point("ff_hot ileak=0.05p vdd=1.2") == "ff_hot ileak=0.05p"
    assert resized.point("ss_cold ileak=0.5p, sigma of 40 samples") == "ss_cold ileak=0.5p"


def test_margins_come_from_the_sign_off_runs_alone():
    limits = {"threshold": (100, 250, False)}
    signed = ({("threshold", "tt"): 170.0}, {("threshold", "tt"): 160.0})
    every = ({("threshold", "tt"): 170.0, ("threshold", "ff_hot ileak=0.05p"): 260.0}, signed[1])
    text = resized.document(*every, ("a", "b"), limits, "two runs", signed)
    assert "260" in text.split("Least margin")[0] and "260" not in text.split("Least margin")[1]


@pytest.mark.parametrize("case", ["resized_garbled.csv", "resized_no_where.csv", "no_such_file.csv"])
def test_missing_or_garbled_values_fail(case, tmp_path, capsys):
    out = tmp_path / "table.rst"
    out.write_text("an earlier table\n")
    good = str(ROOT / "study/figures/values_16cfadf.csv")
    assert resized.main(["--hand", good, "--study", str(ROOT / "tests/cases" / case), "--out", str(out)]) == 1
    assert "error:" in capsys.readouterr().err
    assert out.read_text() == "an earlier table\n"
