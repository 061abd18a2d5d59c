import math

import pytest

from conftest import ROOT

from cochargesizer import noise


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


def test_transistors_of_the_prelayout_netlist():
    devices = noise.transistors((ROOT / "build/netlist/pixel_fe_prelayout.spice").read_text())
    names = {device.name for device in devices}
    assert len(devices) == 17 and {"XM1", "XM5", "XM12", "XMt_1", "XMt_2"} <= names
    m5 = next(device for device in devices if device.name == "XM5")
    assert (m5.drain, m5.gate, m5.source, m5.bulk, m5.model) == ("IN", "VCASB", "n5", "VDD", "sg13_lv_pmos")
    assert m5.probe() == "n.xdut.xm5.nsg13_lv_pmos"


def test_transistors_of_a_magic_netlist(cases):
    devices = noise.transistors((cases / "noise_magic.spice").read_text())
    assert [(device.name, device.drain, device.source, device.model) for device in devices] == [
        ("X0", "n5", "VSS", "sg13_lv_pmos"), ("X1", "IN", "nk", "sg13_lv_nmos")]
    assert devices[1].touches("IN") and not devices[0].touches("IN")


def test_netlist_without_the_cell_fails(cases):
    with pytest.raises(noise.NoiseError, match="no .subckt other"):
        noise.transistors((cases / "noise_magic.spice").read_text(), cell="other")


def test_netlist_without_transistors_fails(cases):
    with pytest.raises(noise.NoiseError, match="no sg13_lv transistor"):
        noise.transistors((cases / "noise_no_devices.spice").read_text())


def test_noisy_netlist_places_one_source_per_device_inside_the_cell(cases):
    text = noise.noisy_netlist((cases / "noise_magic.spice").read_text(), {"X0": 1e-10, "X1": 2e-12})
    body = text[text.index(".subckt"):text.index(".ends")]
    assert text.startswith(".global noise_on")
    assert "Bnoise_X0 n5 VSS I = 1e-10 * v(noise_on) * v(random_X0)" in body
    assert "Bnoise_X1 IN nk I = 2e-12 * v(noise_on) * v(random_X1)" in body
    assert body.count("trrandom(2 5e-09 0 1 0)") == 2


def test_sigma_of_one_step_carries_sid():
    # a held sample of rms s over a step T has a one-sided density 2*s^2*T at low frequency
    point = noise.Operating({"XM1": 8e-28}, {"XM1": 0.0}, 1.2, 0.2e-12, [1.0], [1.0], [0.0], [0.0])
    device = noise.Transistor("XM1", "n0", "IN", "n1", "VSS", "sg13_lv_nmos")
    sigma = noise.sigmas(point, [device], step_s=5e-9)["XM1"]
    assert 2 * sigma ** 2 * 5e-9 == pytest.approx(8e-28, rel=1e-12)


def grid(low, high, per_decade=200):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_integral_of_a_flat_density_is_its_band():
    frequency = grid(1.0, 1e9)
    assert noise.integral(frequency, [2.0] * len(frequency), 1e4, 1e7) == pytest.approx(2.0 * (1e7 - 1e4), rel=1e-9)


def test_integral_of_one_over_f_is_a_log():
    frequency = grid(1.0, 1e9, per_decade=400)
    density = [1.0 / f for f in frequency]
    assert noise.integral(frequency, density, 10.0, 1e5) == pytest.approx(math.log(1e4), rel=1e-3)


def test_offset_from_the_leakage_against_a_hand_calculation():
    # with a flat gain G from PULSE, the shot noise 2*q*ileak reaches OUTA as G/(2*pi*f*Cinj), so its
    # integral from 1 Hz to 1/T is 2*q*ileak*(G/(2*pi*Cinj))^2*(1 - T), referred back by G*q/Cinj
    frequency = grid(1.0, 1e9, per_decade=400)
    gain, window = 2.0, 5e-6
    point = noise.Operating({}, {}, 1.2, 0.2e-12, frequency, [gain] * len(frequency), [0.0] * len(frequency),
                            [0.0] * len(frequency))
    found = noise.budget(point, window)
    hand = math.sqrt(2 * noise.CHARGE * 0.2e-12 * (1 - window)) / (2 * math.pi * noise.CHARGE)
    assert found.offset_e == pytest.approx(hand, rel=1e-3)
    assert found.per_electron_v == pytest.approx(gain * noise.CHARGE / noise.INJECTION_F)
    assert found.trial_e == 0.0 and found.whole_e == 0.0


def test_trial_noise_takes_the_band_above_one_over_the_window():
    frequency = grid(1.0, 1e9, per_decade=400)
    point = noise.Operating({}, {}, 1.2, 0.0, frequency, [1.0] * len(frequency), [0.0] * len(frequency), [1e-12] * len(frequency))
    found = noise.budget(point, 1e-6)
    assert found.trial_e == pytest.approx(math.sqrt(1e-12 * (1e9 - 1e6)) / found.per_electron_v, rel=1e-6)
    assert found.offset_e == 0.0


def test_charges_are_centred_with_half_the_enc_as_step():
    charges = noise.charges_around(170.0, 8.0)
    assert len(charges) == noise.CHARGES
    assert sum(charges) / len(charges) == pytest.approx(170.0)
    assert charges[1] - charges[0] == pytest.approx(4.0)


def test_leakage_is_read_from_the_header_lines():
    assert noise.leakage([".temp 27", ".param vdd=1.2", ".param ileak=0.05p"]) == pytest.approx(0.05e-12)


def test_header_without_a_leakage_fails():
    with pytest.raises(noise.NoiseError, match="ileak"):
        noise.leakage([".temp 27", ".param vdd=1.2"])


def test_garbled_pairs_fail(cases):
    with pytest.raises(noise.NoiseError, match="line 3"):
        noise.read_columns(cases / "noise_garbled_pairs.txt")


def test_missing_pairs_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.read_columns(tmp_path / "absent.txt")


@pytest.mark.parametrize("error_pct, fails", [(29.9, False), (30.1, True)])
def test_sigma_error_limit(error_pct, fails):
    assert (noise.verdict({"enc_error_pct": error_pct}) is not None) == fails


def test_main_without_a_netlist_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_main_with_an_unknown_corner_fails(capsys, tmp_path):
    assert noise.main(["--netlist", str(ROOT / "build/netlist/pixel_fe_prelayout.spice"), "--folder", str(tmp_path),
                       "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
