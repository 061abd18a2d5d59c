import pytest

from cochargesizer import figures
from cochargesizer.figures import FigureError, parse


def test_reads_values_and_measures():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\noutd_low = 1\nouta_peak =  1.19e+00 at=  3.8e-06\n"
    assert parse(text, ["outa_peak"]) == {"outd_low": 1.0, "outa_peak": 1.19}


def test_unparsable_figure_fails(cases):
    with pytest.raises(FigureError, match="vin_v"):
        parse((cases / "garbled_figures.txt").read_text())


def test_error_line_fails(cases):
    with pytest.raises(FigureError, match="window"):
        parse((cases / "error_figures.txt").read_text())


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="gain_mv_per_e"):
        parse("current_na = 22.9\n", ["gain_mv_per_e"])


def test_failed_measure_fails():
    with pytest.raises(FigureError):
        parse("meas tran outa_peak max v(outa) from=1u to=6u failed!\n")


def test_not_finite_fails():
    with pytest.raises(FigureError):
        parse("cin_ff = nan\n")


@pytest.mark.parametrize("text, unit, value", [
    ("10p", "", 1e-11), ("1.4n", "", 1.4e-9), ("2meg", "", 2e6), ("455.34a", "f", 455.34e-18),
    ("0.45534F", "f", 0.45534e-15), ("2ff", "f", 2e-15), ("5nA", "a", 5e-9), ("-3e-2", "", -0.03),
])
def test_spice_values(text, unit, value):
    assert figures.spice_value(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [("1.4nx7", ""), ("5nA", ""), ("0.2x5f", "f"), ("1e999", ""), ("", ""), ("n", "")])
def test_garbled_spice_values_are_refused(text, unit):
    assert figures.spice_value(text, unit) is None
