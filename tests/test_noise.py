import math
import statistics

import pytest

from conftest import ROOT

from cochargesizer import figures, handmodel, kit, netlist, noise, scurve


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


# netlists

def test_transistors_of_the_prelayout_netlist():
    devices = noise.transistors((ROOT / "build/pixel_fe/pixel_fe_prelayout.spice").read_text())
    names = {device.name for device in devices}
    assert len(devices) == 21 and {"XM1", "XM5", "XMc", "XMf", "XM0_3", "XMt_1", "XMt_2"} <= names
    mc = next(device for device in devices if device.name == "XMc")
    assert (mc.drain, mc.gate, mc.source, mc.model) == ("IN", "nf", "VSS", "sg13_hv_nmos")
    assert mc.probe() == "n.xdut.xmc.nsg13_hv_nmos"
    m5 = next(device for device in devices if device.name == "XM5")
    assert (m5.drain, m5.gate, m5.source, m5.bulk, m5.model) == ("IN", "VCASB", "n5", "VDD", "sg13_lv_pmos")
    assert m5.probe() == "n.xdut.xm5.nsg13_lv_pmos"


def test_transistors_of_a_magic_netlist(cases):
    devices = noise.transistors((cases / "noise_magic.spice").read_text())
    assert [(device.name, device.drain, device.source, device.model) for device in devices] == [
        ("X0", "n5", "VSS", "sg13_lv_pmos"), ("X1", "IN", "nk", "sg13_lv_nmos")]
    assert noise.reset_loop(devices) == {"X1"}


def test_netlist_without_the_cell_fails(cases):
    with pytest.raises(noise.NoiseError, match="no .subckt other"):
        noise.transistors((cases / "noise_magic.spice").read_text(), cell="other")


def test_netlist_without_transistors_fails(cases):
    with pytest.raises(noise.NoiseError, match="no kit transistor"):
        noise.transistors((cases / "noise_no_devices.spice").read_text())


def test_reset_loop_of_the_prelayout_netlist():
    devices = noise.transistors((ROOT / "build/pixel_fe/pixel_fe_prelayout.spice").read_text())
    assert noise.reset_loop(devices) == {"XM5", "XM6", "XM7", "XMf", "XMc"}


def test_reset_loop_reaches_the_tail_listed_before_the_steering_device(cases):
    # M1 is gated by IN but its channel is not on IN, and M3 is reached from neither
    devices = noise.transistors((cases / "noise_reset_loop.spice").read_text())
    assert noise.reset_loop(devices) == {"X0", "X1", "X4"}
    assert noise.reset_loop(list(reversed(devices))) == {"X0", "X1", "X4"}


def test_noisy_netlist_places_one_source_per_device_inside_the_cell(cases):
    text = noise.noisy_netlist((cases / "noise_magic.spice").read_text(), {"X0": 1e-10, "X1": 2e-12})
    body = text[text.index(".subckt"):text.index(".ends")]
    assert text.startswith(".global noise_on")
    assert "Bnoise_X0 n5 VSS I = 1e-10 * v(noise_on) * v(random_X0)" in body
    assert "Bnoise_X1 IN nk I = 2e-12 * v(noise_on) * v(random_X1)" in body
    assert body.count("trrandom(2 1e-08 0 1 0)") == 2


def test_sigma_of_one_step_carries_sid():
    # a held sample of rms s over a step T has a one-sided density 2*s^2*T at low frequency
    point = operating_point([1.0], [1.0], {"XM1": 8e-28})
    device = noise.Transistor("XM1", "n0", "IN", "n1", "VSS", "sg13_lv_nmos")
    sigma = noise.sigmas(point, [device], step_s=10e-9)["XM1"]
    assert 2 * sigma ** 2 * 10e-9 == pytest.approx(8e-28, rel=1e-12)


# seeds and headers

def test_each_corner_has_a_fixed_seed_of_its_own():
    names = [corner.name for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")]
    seeds = [noise.corner_seed(name) for name in names]
    assert len(set(seeds)) == len(seeds) == 5
    assert noise.corner_seed("tt") == 99177 and noise.corner_seed("ff_hot") == 654953

    # the decks of one corner take the seeds from seed to seed + 1 + charges, and the long form's lie
    # LONG_FORM_SEED above them, so no two runs share one
    spans = sorted((start, start + 1 + 3 * noise.CHARGES) for seed in seeds for start in (seed, seed + noise.LONG_FORM_SEED))
    assert all(before[1] < after[0] for before, after in zip(spans, spans[1:]))


def test_seed_without_a_corner_name_fails():
    with pytest.raises(noise.NoiseError, match="no corner name"):
        noise.corner_seed(None)


def test_seeded_replaces_the_seed():
    assert noise.seeded([".temp 27", ".option seed=1", ".param vdd=1.2"], 42) == [".temp 27", ".param vdd=1.2",
                                                                                 ".option seed=42"]


def test_signoff_header_is_read_without_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.lib /kit/cornerMOSlv.lib mos_ff\n.option seed=1 \n.temp 60\n.param ileak=0.5p\n")
    lines = noise.header_lines(header)
    assert lines == ["* ff_hot", ".lib /kit/cornerMOSlv.lib mos_ff", ".temp 60", ".param ileak=0.5p"]
    assert noise.leakage(lines) == pytest.approx(0.5e-12)


def test_mismatch_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=7\n")
    with pytest.raises(noise.NoiseError, match="mismatch"):
        noise.header_lines(header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="absent.spice"):
        noise.header_lines(tmp_path / "absent.spice")


# the noise budget on synthetic spectra

SHARED = noise.constants(ROOT / "blocks/pixel_fe/benches")
CHARGE, CINJ = SHARED.charge, SHARED.injection_f
PER_ELECTRON = 1e-3
WINDOW = 5e-6


def grid(low, high, per_decade=200):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def band_pass(frequency, peak=2.0, low=1e3, high=1e6):
    return [peak * (f / low) / math.sqrt((1 + (f / low) ** 2) * (1 + (f / high) ** 2)) for f in frequency]


def operating_point(frequency, gain, sid=None, ileak=0.0, white=None, flicker=None, loop=None, total=None):
    zero = [0.0] * len(frequency)
    return noise.Operating(sid or {}, {}, 1.2, ileak, frequency, gain, white or zero, flicker or zero, loop or zero,
                           total or zero)


def test_integral_of_a_flat_density_is_its_band():
    frequency = grid(1.0, 1e9)
    assert noise.integral(frequency, [2.0] * len(frequency), 1e4, 1e7) == pytest.approx(2.0 * (1e7 - 1e4), rel=1e-9)


def test_integral_of_one_over_f_is_a_log():
    frequency = grid(1.0, 1e9, per_decade=400)
    density = [1.0 / f for f in frequency]
    assert noise.integral(frequency, density, 10.0, 1e5) == pytest.approx(math.log(1e4), rel=1e-3)


def test_offset_is_the_white_noise_that_the_trials_miss():
    frequency = grid(1.0, 1e9)
    point = operating_point(frequency, band_pass(frequency), white=[1e-14] * len(frequency))
    stationary = 1e-14 * (1e9 - 1)
    found = noise.budget(point, WINDOW, PER_ELECTRON, 0.4 * stationary)
    assert found.offset_e == pytest.approx(math.sqrt(0.6 * stationary) / PER_ELECTRON, rel=1e-6)
    assert found.expected_e == pytest.approx(math.sqrt(stationary) / PER_ELECTRON, rel=1e-6)
    assert found.built_e == pytest.approx(math.sqrt(0.4 * stationary) / PER_ELECTRON, rel=1e-9)
    assert found.built_ratio == pytest.approx(0.4 * stationary / (1e-14 * (1e9 - found.loop_corner_hz)), rel=1e-6)


def test_trials_that_build_more_than_stationary_leave_only_the_flicker():
    frequency = grid(1.0, 1e9, per_decade=400)
    flicker = [1e-10 / f for f in frequency]
    point = operating_point(frequency, band_pass(frequency), white=[1e-14] * len(frequency), flicker=flicker)
    stationary = 1e-14 * (1e9 - 1)
    found = noise.budget(point, WINDOW, PER_ELECTRON, 2 * stationary)
    slow = 1e-10 * math.log(1 / WINDOW)
    assert found.offset_e == pytest.approx(math.sqrt(slow) / PER_ELECTRON, rel=1e-3)
    assert found.expected_e == pytest.approx(math.sqrt(2 * stationary + slow) / PER_ELECTRON, rel=1e-6)


def test_flicker_splits_at_one_over_the_window():
    frequency = grid(1.0, 1e9, per_decade=400)
    point = operating_point(frequency, band_pass(frequency), flicker=[4e-10 / f for f in frequency])
    found = noise.budget(point, WINDOW, PER_ELECTRON, 0.0)
    assert found.flicker_slow_e == pytest.approx(math.sqrt(4e-10 * math.log(1 / WINDOW)) / PER_ELECTRON, rel=1e-3)
    assert found.flicker_fast_e == pytest.approx(math.sqrt(4e-10 * math.log(1e9 * WINDOW)) / PER_ELECTRON, rel=1e-3)


def test_offset_from_the_leakage_against_a_hand_calculation():
    # with the band-pass G(f) = G0 (f/a) / sqrt((1 + (f/a)^2)(1 + (f/b)^2)) from PULSE, the shot noise 2 q ileak
    # reaches OUTA as G/(2 pi f Cinj), whose square integrates to (G0/(2 pi Cinj a))^2 (pi/2) a b/(a + b),
    # and to (G0/(2 pi Cinj a))^2 a pi/4 below the corner a when b >> a
    frequency = grid(1.0, 1e9, per_decade=400)
    ileak, peak, low, high = 0.2e-12, 2.0, 1e3, 1e6
    point = operating_point(frequency, band_pass(frequency, peak, low, high), ileak=ileak)
    found = noise.budget(point, WINDOW, PER_ELECTRON, 0.0)
    scale = 2 * CHARGE * ileak * (peak / (2 * math.pi * CINJ * low)) ** 2
    assert found.offset_e == pytest.approx(math.sqrt(scale * math.pi / 2 * low * high / (low + high)) / PER_ELECTRON,
                                           rel=2e-3)
    assert found.loop_corner_hz == pytest.approx(low, rel=1e-2)
    assert found.loop_e == pytest.approx(math.sqrt(scale * low * math.pi / 4) / PER_ELECTRON, rel=1e-2)


def test_loop_corner_of_a_flat_top():
    frequency = grid(1.0, 1e9, per_decade=400)
    gain = [min(f / 1e4, 1.0, 1e5 / f) for f in frequency]
    assert noise.loop_corner(frequency, gain) == pytest.approx(1e4 / math.sqrt(2), rel=1e-3)


def test_gain_that_only_falls_has_no_loop_corner():
    frequency = grid(1.0, 1e9)
    with pytest.raises(noise.NoiseError, match="no corner"):
        noise.loop_corner(frequency, [1 / (1 + f / 1e5) for f in frequency])


@pytest.mark.parametrize("per_electron, built, message", [
    (0.0, 0.0, "transient gain"), (-1e-3, 0.0, "transient gain"), (float("nan"), 0.0, "transient gain"),
    (1e-3, -1e-6, "not a variance"), (1e-3, float("nan"), "not a variance"), (1e-3, float("inf"), "not a variance"),
])
def test_budget_without_a_gain_or_a_variance_fails(per_electron, built, message):
    frequency = grid(1.0, 1e9)
    with pytest.raises(noise.NoiseError, match=message):
        noise.budget(operating_point(frequency, band_pass(frequency)), WINDOW, per_electron, built)


# decision samples

def test_decision_samples_are_read():
    text = "Note: ok\ndecision 6.95e-01\nsample = 6.95e-01\ndecision 0.697\n"
    assert noise.decision_samples(text, 2, "deck") == [0.695, 0.697]
    assert noise.variance([0.695, 0.697]) == pytest.approx(statistics.variance([0.695, 0.697]))


def test_garbled_decision_sample_fails(cases):
    with pytest.raises(noise.NoiseError, match="is not a sample"):
        noise.decision_samples((cases / "noise_decision_garbled.txt").read_text(), 3, "deck")


def test_missing_decision_sample_fails(cases):
    with pytest.raises(noise.NoiseError, match="2 samples of OUTA, 3 trials"):
        noise.decision_samples((cases / "noise_decision_short.txt").read_text(), 3, "deck")


def test_one_sample_gives_no_variance():
    with pytest.raises(noise.NoiseError, match="no variance"):
        noise.variance([0.7])


# charges

def test_charges_are_centred_with_half_the_enc_as_step():
    charges = noise.charges_around(170.0, 8.0)
    assert len(charges) == noise.CHARGES == 13
    assert sum(charges) / len(charges) == pytest.approx(170.0)
    assert charges[1] - charges[0] == pytest.approx(4.0)
    assert charges[-1] - 170.0 == pytest.approx(3 * 8.0)


def fitted(mu, sigma):
    return scurve.Fit(mu, sigma, 1.0, 1.0)


CHARGES = [80.0 + 5 * index for index in range(11)]


@pytest.mark.parametrize("mu, added", [(100.0, [75.0]), (110.0, [135.0]), (105.0, [])])
def test_extension_adds_charges_on_the_short_side(mu, added):
    assert noise.extension(CHARGES, fitted(mu, 10.0)) == pytest.approx(added)


def test_extension_reaches_past_both_ends_and_stops_at_its_count():
    added = noise.extension(CHARGES, fitted(105.0, 14.0))
    assert min(added) <= 105.0 - 2.5 * 14.0 and max(added) >= 105.0 + 2.5 * 14.0
    wide = noise.extension(CHARGES, fitted(105.0, 2000.0))
    assert sum(charge < 80.0 for charge in wide) == sum(charge > 130.0 for charge in wide) == 5
    assert noise.extension(CHARGES, fitted(1000.0, 10.0)) == pytest.approx([135.0 + 5 * index for index in range(13)])


@pytest.mark.parametrize("mu, span", [(95.0, 1.5), (115.0, 1.5), (105.0, 2.5)])
def test_span_is_the_nearer_end(mu, span):
    assert noise.span_sigma(CHARGES, fitted(mu, 10.0)) == pytest.approx(span)


# verdict

@pytest.mark.parametrize("error_pct, fails", [(29.9, False), (30.1, True)])
def test_sigma_error_limit(error_pct, fails):
    assert (noise.verdict({"enc_error_pct": error_pct, "flicker_fast_e": 0.2}) is not None) == fails


@pytest.mark.parametrize("flicker_e, fails", [(0.99, False), (1.01, True)])
def test_flicker_above_the_window_limit(flicker_e, fails):
    assert (noise.verdict({"enc_error_pct": 12.0, "flicker_fast_e": flicker_e}) is not None) == fails


# garbled files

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


# command line

def test_main_without_a_netlist_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_main_with_an_unknown_corner_fails(capsys, tmp_path):
    assert noise.main(["--netlist", str(ROOT / "build/pixel_fe/pixel_fe_prelayout.spice"), "--folder", str(tmp_path),
                       "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_main_without_a_corner_name_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param ileak=0.2p\n")
    assert noise.main(["--netlist", str(ROOT / "build/pixel_fe/pixel_fe_prelayout.spice"), "--folder", str(tmp_path),
                       "--header", str(header)]) == 1
    assert "no corner name" in capsys.readouterr().err


def test_long_form_with_an_unknown_corner_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert noise.main(["--every-corner", "--netlist", str(ROOT / "build/pixel_fe/pixel_fe_prelayout.spice"),
                       "--folder", str(tmp_path), "--corners", "tt", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# simulations on the pre-layout netlist

@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}


@pytest.fixture(scope="module")
def prelayout(built_netlists):
    return built_netlists / "pixel_fe_prelayout.spice"


@pytest.fixture(scope="module")
def typical(tmp_path_factory, corners, prelayout):
    """The noiseless threshold, transient gain and operating point at tt, as the bench takes them."""
    folder = tmp_path_factory.mktemp("noise_tt")
    header = noise.header_lines(None, corners["tt"])
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        devices = noise.transistors(prelayout.read_text())
        centre = noise.noiseless(folder, header, prelayout)
        per_electron, decision_s = noise.transient_gain(folder, header, prelayout, centre, WINDOW)
        point = noise.operating(folder, header, prelayout, devices)
    return {"folder": folder, "header": header, "devices": devices, "centre": centre, "per_electron": per_electron,
            "decision_s": decision_s, "point": point}


def test_transient_gain_against_the_gain_bench_and_q_over_cf(tmp_path, monkeypatch, corners, prelayout):
    # at ff_hot the largest gain of the AC run from PULSE is about twice the rise of a hit, so the offset
    # must be referred by the rise; the gain bench measures the same rise for 200 e- on its own deck
    monkeypatch.chdir(ROOT)
    corner = corners["ff_hot"]
    header = noise.header_lines(None, corner)
    per_electron, decision_s = noise.transient_gain(tmp_path / "rise", header, prelayout, 200.0, WINDOW)
    code, text = kit.run_deck(ROOT / "blocks/pixel_fe/benches/gain.spice", tmp_path / "gain", corner)
    assert code == 0, text[-500:]
    bench_v = 1e-3 * figures.parse(text, ["gain_mv_per_e"])["gain_mv_per_e"]
    assert per_electron == pytest.approx(bench_v, rel=0.03)

    cf = kit.read_toml(ROOT / "blocks/pixel_fe/sizes.toml")["feedback"]["cf_ff"] * 1e-15
    assert 0.6 * CHARGE / cf < per_electron < CHARGE / cf
    point = noise.operating(tmp_path / "ac", header, prelayout, noise.transistors(prelayout.read_text()))
    assert per_electron < 0.7 * max(point.gain) * CHARGE / CINJ

    # 200 e- lies near the threshold at ff_hot, where OUTD reaches VDD/2 only at the end of the window
    assert 0.7 * WINDOW < decision_s <= WINDOW


@pytest.fixture(scope="module")
def reset_loop_figures(typical):
    """The reset loop's corner and noise at tt from .noise, and the hand model's enc at tt."""
    sizes = netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")
    hand = handmodel.enc(sizes, "tt", handmodel.stub_bias(ROOT / "blocks/pixel_fe/benches/bias_stub.spice"))
    return noise.budget(typical["point"], WINDOW, typical["per_electron"], 0.0), hand


def test_reset_loop_corner_against_the_hand_model(reset_loop_figures):
    # the hand model puts the loop's corner at M5*M7/IRESET/(n UT 2 pi Cf)
    found, hand = reset_loop_figures
    assert found.loop_corner_hz == pytest.approx(1e3 * hand["loop_corner_khz"], rel=0.2)


def test_reset_loop_noise_against_the_hand_model(reset_loop_figures):
    # the hand model puts the loop's noise term at N C_in n UT/(2 A q)
    found, hand = reset_loop_figures
    assert found.loop_e == pytest.approx(hand["enc_reset_e"], rel=0.3)


def test_two_corners_draw_differently_and_one_repeats(tmp_path, monkeypatch, typical, prelayout):
    monkeypatch.chdir(ROOT)
    at = noise.INJECT_AT_S + 0.5e-6

    def draw(name, seed):
        return noise.decisions(tmp_path / name, noise.seeded(typical["header"], seed), prelayout, typical["devices"],
                               typical["point"], at, 2)

    hot, same, other = (draw("hot", noise.corner_seed("ff_hot")), draw("same", noise.corner_seed("ff_hot")),
                        draw("other", noise.corner_seed("fs_hot")))
    assert hot == same
    assert hot != other and hot[0] != other[0]


def test_an_offset_is_the_same_as_more_charge(tmp_path, monkeypatch, typical, prelayout):
    # one seed draws the same noise in both runs, so a constant offset of d electrons must give exactly the hits
    # of d electrons more charge, and the S-curve moves by d
    monkeypatch.chdir(ROOT)
    shift, count = 12.0, 4

    def hits(name, charge, offset):
        return noise.trials(tmp_path / name, noise.seeded(typical["header"], 5), prelayout, typical["devices"],
                            typical["point"], charge, [offset] * count, WINDOW)

    centre = typical["centre"]
    plain = [hits(f"plain_{index}", centre + step, 0.0) for index, step in enumerate((-4.0, 4.0))]
    offset = [hits(f"offset_{index}", centre + step - shift, shift) for index, step in enumerate((-4.0, 4.0))]
    assert plain == offset


def test_sigma_without_the_offset_is_what_the_trials_build(tmp_path, monkeypatch, typical, prelayout):
    # the S-curve of trials without the offset against OUTA sampled at the decision time over trials without a
    # pulse, each referred by the transient gain; 48 samples and 8 trials a charge leave about 10 % and 17 % of error
    monkeypatch.chdir(ROOT)
    samples = noise.decisions(tmp_path / "decision", noise.seeded(typical["header"], 11), prelayout, typical["devices"],
                              typical["point"], noise.INJECT_AT_S + typical["decision_s"], 48)
    built_e = math.sqrt(noise.variance(samples)) / typical["per_electron"]
    curve, result = noise.sampled(tmp_path / "curve", typical["header"], 21, prelayout, typical["devices"],
                                  typical["point"], typical["centre"], built_e, 0.0, WINDOW, trials_each=8, workers=2)
    error = math.hypot(result.sigma_error, built_e / math.sqrt(2 * (len(samples) - 1)))
    assert abs(result.sigma - built_e) < 3 * error, (result, built_e)
    assert abs(result.mu - typical["centre"]) < 3 * result.mu_error + 2.0
