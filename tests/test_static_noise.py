import cmath
import math
import random

import pytest

from conftest import ROOT

from cochargesizer import kit, noise, static_noise

STEP = 5e-9
SEGMENT = 2 ** 12
RESOLUTION = 1 / (SEGMENT * STEP)
LOW, HIGH = 1e6, 1e7


def sine(frequency, amplitude=1e-3, count=3 * SEGMENT):
    return [amplitude * math.sin(2 * math.pi * frequency * n * STEP + 0.7) for n in range(count)]


def band(samples, low=LOW, high=HIGH):
    return static_noise.band_power(samples, STEP, low, high, SEGMENT)


# fft

def test_fft_against_the_direct_sum():
    generator = random.Random(3)
    values = [generator.uniform(-1, 1) for _ in range(16)]
    direct = [sum(value * cmath.exp(-2j * math.pi * k * n / 16) for n, value in enumerate(values)) for k in range(16)]
    assert max(abs(a - b) for a, b in zip(static_noise.fft(values), direct)) < 1e-12


def test_fft_of_an_impulse_and_of_a_constant():
    assert static_noise.fft([1] + [0] * 7) == pytest.approx([1] * 8)
    assert static_noise.fft([2] * 8) == pytest.approx([16] + [0] * 7)


@pytest.mark.parametrize("count", [0, 6, 12])
def test_fft_of_other_lengths_fails(count):
    with pytest.raises(ValueError, match="power of two"):
        static_noise.fft([1.0] * count)


# band power

@pytest.mark.parametrize("frequency", [1.3e6, 3.3e6, 9.1e6])
def test_sine_inside_gives_half_its_square(frequency):
    assert band(sine(frequency)) == pytest.approx(0.5e-6, rel=1e-3)


@pytest.mark.parametrize("frequency", [0.3e6, 30e6])
def test_sine_outside_gives_nothing(frequency):
    assert band(sine(frequency)) < 1e-6 * 0.5e-6


# a sine 2.5 bins inside an edge is counted whole, one 2.5 bins past it is left out
@pytest.mark.parametrize("edge, side", [(LOW, 1), (HIGH, -1)])
def test_sine_just_inside_each_edge(edge, side):
    assert band(sine(edge + side * 2.5 * RESOLUTION)) > 0.999 * 0.5e-6


@pytest.mark.parametrize("edge, side", [(LOW, -1), (HIGH, 1)])
def test_sine_just_past_each_edge(edge, side):
    assert band(sine(edge + side * 2.5 * RESOLUTION)) < 0.001 * 0.5e-6


def test_white_noise_of_known_variance():
    generator = random.Random(1)
    sigma = 2e-3
    samples = [generator.gauss(0.0, sigma) for _ in range(2 ** 16)]

    # 615 bins in each of 31 half-overlapping segments, so the mean square scatters by about 1.2 %
    expected = sigma ** 2 * (40e6 - 10e6) / (1 / (2 * STEP))
    assert band(samples, 10e6, 40e6) == pytest.approx(expected, rel=0.06)


def test_baseline_is_not_counted():
    assert band([0.7 + value for value in sine(3.3e6)]) == pytest.approx(band(sine(3.3e6)), rel=1e-6)


@pytest.mark.parametrize("low, high, count, segment", [
    (LOW, 2e8, 3 * SEGMENT, SEGMENT),
    (RESOLUTION, HIGH, 3 * SEGMENT, SEGMENT),
    (HIGH, LOW, 3 * SEGMENT, SEGMENT),
    (LOW, HIGH, SEGMENT - 1, SEGMENT),
    (LOW, HIGH, 3 * SEGMENT, 3000),
])
def test_band_that_cannot_be_measured_fails(low, high, count, segment):
    with pytest.raises(ValueError):
        static_noise.band_power([0.0] * count, STEP, low, high, segment)


# the 20 % limit

@pytest.mark.parametrize("ratio", [1.199, 0.801, 1.0])
def test_within_the_limit(ratio):
    assert static_noise.agrees(ratio * 13.0, 13.0)


@pytest.mark.parametrize("ratio", [1.201, 0.799, 0.0])
def test_just_past_the_limit(ratio):
    assert not static_noise.agrees(ratio * 13.0, 13.0)


@pytest.mark.parametrize("measured, reference", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("nan"))])
def test_ratio_without_a_reference_fails(measured, reference):
    with pytest.raises(ValueError):
        static_noise.agrees(measured, reference)


# data files

def test_trace_is_read(cases):
    assert static_noise.read_trace(cases / "static_noise_trace.txt", STEP) == [0.697109257, 0.697109256, 0.697100467,
                                                                               0.697092113]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "No such file"),
    ("static_noise_garbled.txt", "line 3"),
    ("static_noise_columns.txt", "line 2"),
    ("static_noise_nan.txt", "line 2"),
    ("static_noise_one_row.txt", "1 rows"),
    ("static_noise_empty.txt", "0 rows"),
    ("static_noise_uneven.txt", "row 3"),
])
def test_bad_trace_fails(cases, name, message):
    with pytest.raises(noise.NoiseError, match=message):
        static_noise.read_trace(cases / name, STEP)


def test_trace_on_another_step_fails(cases):
    with pytest.raises(noise.NoiseError, match="grid"):
        static_noise.read_trace(cases / "static_noise_trace.txt", 10e-9)


def test_noise_file_with_too_few_vectors_fails(cases):
    with pytest.raises(noise.NoiseError, match="line 1"):
        static_noise.read_columns(cases / "static_noise_trace.txt", 1 + len(noise.WHITE))


# command line

@pytest.mark.parametrize("extra, message", [
    (["--netlist", "absent.spice"], "no such netlist"),
    (["--corner", "nominal"], "no corner nominal"),
    (["--limits", "absent.toml"], "no such file"),
    (["--netlist", "tests/cases/static_noise_other_cell.spice"], "no .subckt pixel_fe"),
])
def test_command_without_its_inputs_fails(tmp_path, capsys, monkeypatch, extra, message):
    monkeypatch.chdir(ROOT)
    assert static_noise.main(["--folder", str(tmp_path), *extra]) == 1
    assert message in capsys.readouterr().err


# simulations

@pytest.fixture(scope="module")
def typical():
    return kit.corners(ROOT / "signoff/pixel_fe.limits.toml")[0]


@pytest.fixture(scope="module")
def header(typical):
    return noise.header_lines(None, typical)


@pytest.fixture(scope="module")
def prelayout(built_netlists):
    return built_netlists / "pixel_fe_prelayout.spice"


def test_fixed_seed_repeats(tmp_path, monkeypatch, header, prelayout):
    monkeypatch.chdir(ROOT)
    traces = [static_noise.rest_transient(tmp_path / str(index), noise.seeded(header, seed), prelayout, stop_s=2e-6)
              for index, seed in enumerate([1, 1, 2])]
    assert traces[0] == traces[1]
    assert traces[0] != traces[2]


def test_noise_source_outside_the_transistors_fails(tmp_path, monkeypatch, header, prelayout):
    monkeypatch.chdir(ROOT)

    # a 1 Mohm resistor behind the wiring capacitance of OUTA adds noise of its own that no transistor accounts for
    text = prelayout.read_text().replace("Cwire_outa OUTA VSS 4.5f", "Cwire_outa OUTA wire 4.5f\nRwire wire VSS 1meg")
    assert "Rwire" in text
    netlist = tmp_path / "resistor.spice"
    netlist.write_text(text)
    with pytest.raises(noise.NoiseError, match="add up"):
        static_noise.rest_noise(tmp_path / "run", header, netlist)


@pytest.fixture(scope="module")
def at_rest(tmp_path_factory, header, prelayout):
    folder = tmp_path_factory.mktemp("static_noise_tt")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return static_noise.compare(folder, header, prelayout)


def test_transient_against_noise_at_tt(at_rest):
    assert static_noise.agrees(at_rest["transient_mv"], at_rest["noise_white_mv"]), at_rest
