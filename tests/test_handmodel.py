import math
import re
from dataclasses import replace

import pytest

from conftest import ROOT

from cochargesizer import figures, handmodel, kit, netlist

CORNERS = ("ss_cold", "tt", "ff_hot")

# Levels are held to 30 mV, under a quarter of the 140 mV threshold step between VCASB and the trip's copy,
# so a step dropped, doubled or of the wrong sign fails. V(IN) sits 19 to 33 mV below its reference, so it
# gets 20 mV, which an offset of the wrong sign exceeds.
TOLERANCE_V = {"vcasb_v": 0.03, "outa_base_v": 0.03, "vdd_minus_trip_v": 0.03, "vin_v": 0.02, "vgd_m5_v": 0.03}

# M1 carries 27 to 31 % of the supply current, so 8 % catches its current off by a third
CURRENT_TOLERANCE = 0.08

# the stub mirrors IBIASN at a tenth of M0's current, and 3 % is under M0's own rise with its drain at tt
# and ff_hot (6 and 13 %)
RATIO_TOLERANCE = 0.03

# the dump current lies beta/(1 + beta), 10 to 13 %, below IRESET less the leakage, and 3 % is a quarter of that
DUMP_TOLERANCE = 0.03


def sizes():
    return netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")


def stub_bias():
    """The currents and input reference of the bench's own bias stub, so that the model follows any change there."""
    return handmodel.stub_bias(ROOT / "blocks/pixel_fe/benches/bias_stub.spice")


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory):
    """The figures of one bench deck at one corner, run once for the module."""
    corners = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}
    found = {}

    def run(deck, name):
        if (deck, name) not in found:
            code, text = kit.run_deck(ROOT / f"blocks/pixel_fe/benches/{deck}.spice", tmp_path_factory.mktemp(f"{deck}_{name}"), corners[name])
            assert code == 0, text[-2000:]
            found[deck, name] = figures.parse(text)
        return found[deck, name]

    return run


@pytest.fixture(scope="module")
def bench(deck_figures):
    return lambda name: deck_figures("quiescent", name)


@pytest.fixture(scope="module")
def model():
    table, bias = sizes(), stub_bias()
    return lambda name: handmodel.levels(table, name, bias)


# against the quiescent bench

@pytest.mark.parametrize("figure", TOLERANCE_V)
@pytest.mark.parametrize("corner", CORNERS)
def test_level_against_bench(bench, model, corner, figure):
    assert model(corner)[figure] == pytest.approx(bench(corner)[figure], abs=TOLERANCE_V[figure])


@pytest.mark.parametrize("figure", ["current_na", "ibias_na"])
@pytest.mark.parametrize("corner", CORNERS)
def test_current_against_bench(bench, model, corner, figure):
    assert model(corner)[figure] == pytest.approx(bench(corner)[figure], rel=CURRENT_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_ibiasn_ratio_against_bench(bench, model, corner):
    assert model(corner)["ibiasn_ratio"] == pytest.approx(bench(corner)["ibiasn_ratio"], rel=RATIO_TOLERANCE)


DUMP_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the model gives 9.15 pA into nf at ff_hot against "
                                                  "10.43 pA on the bench, whose copy of M7 carries its drain junction "
                                                  "and whose M6 passes more than 10 pA at 60 C")


@pytest.mark.parametrize("corner", ["ss_cold", "tt", pytest.param("ff_hot", marks=DUMP_MISS)])
def test_dump_current_against_bench(bench, model, corner):
    assert model(corner)["nf_charge_pa"] == pytest.approx(bench(corner)["nf_charge_pa"], rel=DUMP_TOLERANCE)


# finding 7: the standby is IDB through M10, whatever the leakage

STANDBY_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the fitted drain rise of M10 at 1.32 V "
                                                     "gives 2.48 nA against 1.79 nA on the bench at ff_hot")


@pytest.mark.parametrize("corner", ["ss_cold", "tt", pytest.param("ff_hot", marks=STANDBY_MISS)])
def test_standby_against_bench(bench, model, corner):
    assert model(corner)["standby_na"] == pytest.approx(bench(corner)["standby_na"], rel=CURRENT_TOLERANCE)


def test_standby_does_not_follow_the_leakage(tmp_path):
    table, bias = sizes(), stub_bias()
    low, high = (handmodel.levels(table, "tt", replace(bias, ileak=ileak))["standby_na"] for ileak in (0.05e-12, 0.5e-12))
    assert low == pytest.approx(high, rel=1e-9)
    typical = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}["tt"]
    found = []
    for ileak in ("0.05p", "0.5p"):
        code, text = kit.run_deck(ROOT / "blocks/pixel_fe/benches/quiescent.spice", tmp_path / ileak, replace(typical, params=(("ileak", ileak),)))
        assert code == 0, text[-2000:]
        found.append(figures.parse(text, ["standby_na"])["standby_na"])
    assert found[0] == pytest.approx(found[1], rel=0.01)
    assert low == pytest.approx(found[0], rel=CURRENT_TOLERANCE)


def test_baseline_hardly_follows_the_leakage(tmp_path):
    # without the mirror the baseline would move by n*UT*ln(10), about 80 mV, over the leakage range; with beta
    # near 0.03 M5 carries 0.35 to 0.8 pA, which moves it by n*UT*ln(2.3), about 30 mV
    table, bias = sizes(), stub_bias()
    low, high = (handmodel.levels(table, "tt", replace(bias, ileak=ileak))["outa_base_v"] for ileak in (0.05e-12, 0.5e-12))
    typical = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}["tt"]
    found = []
    for ileak in ("0.05p", "0.5p"):
        code, text = kit.run_deck(ROOT / "blocks/pixel_fe/benches/quiescent.spice", tmp_path / ileak, replace(typical, params=(("ileak", ileak),)))
        assert code == 0, text[-2000:]
        found.append(figures.parse(text, ["outa_base_v"])["outa_base_v"])
    assert 0.01 < high - low < 0.045
    assert high - low == pytest.approx(found[1] - found[0], abs=0.003)


def test_trip_margin_is_headroom_less_saturation():
    levels = handmodel.levels(sizes(), "tt")
    assert levels["vsat_mt_m4_v"] == pytest.approx(8 * 0.025852, rel=1e-3)
    assert levels["trip_margin_v"] == pytest.approx(levels["vdd_minus_trip_v"] - levels["vsat_mt_m4_v"])
    assert levels["vtrip_v"] == pytest.approx(1.2 - levels["vdd_minus_trip_v"])


# the table

def test_table_is_generated_for_the_locked_corners():
    path = handmodel.TABLE
    assert path.read_text().splitlines()[0].startswith(f"# generated by `{handmodel.COMMAND}`")
    table = handmodel.read_table(path)
    for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml"):
        entry = table["corner"][corner.name]
        assert (entry["process"], entry["vdd_v"], entry["temp_c"]) == (corner.process, corner.vdd, corner.temp)
        assert entry["ileak_a"] == pytest.approx(handmodel.spice_number(dict(corner.params)["ileak"]))


def test_characterise_reproduces_the_table(tmp_path):
    path = handmodel.characterise(tmp_path / "table.toml", ROOT / "signoff/pixel_fe.limits.toml", tmp_path / "runs")
    fresh, kept = handmodel.read_table(path), handmodel.read_table(handmodel.TABLE)
    assert fresh["corner"].keys() == kept["corner"].keys()
    for name, entry in kept["corner"].items():
        for kind in handmodel.KINDS.values():
            assert len(fresh["corner"][name][kind]) == len(entry[kind])
            for new, old in zip(fresh["corner"][name][kind], entry[kind]):
                assert new.keys() == old.keys()
                assert all(new[key] == pytest.approx(old[key], rel=1e-4, abs=1e-5) for key in old)


def test_missing_table_fails(tmp_path):
    with pytest.raises(handmodel.HandModelError, match="no such file"):
        handmodel.levels(sizes(), "tt", table=tmp_path / "weak_inversion.toml")


def test_garbled_table_fails(cases):
    with pytest.raises(handmodel.HandModelError, match="handmodel_garbled"):
        handmodel.levels(sizes(), "tt", table=cases / "handmodel_garbled.toml")


def test_table_without_pmos_rows_fails(cases):
    with pytest.raises(handmodel.HandModelError, match="pmos"):
        handmodel.read_table(cases / "handmodel_no_pmos.toml")


def test_table_without_thick_oxide_rows_reads_but_cannot_fit_the_mirror(tmp_path):
    text = handmodel.TABLE.read_text()
    path = tmp_path / "table.toml"
    path.write_text(re.sub(r"(?ms)^hv_nmos = \[.*?^\]\n", "", text))
    assert "hv_nmos" not in handmodel.read_table(path)["corner"]["tt"]
    with pytest.raises(handmodel.HandModelError, match="no hv_nmos fit at L = 2 um for Mf"):
        handmodel.levels(sizes(), "tt", table=path)


# sizes and corners

def test_device_missing_from_sizes_fails():
    table = sizes()
    del table["device"]["M7"]
    with pytest.raises(handmodel.HandModelError, match="M7"):
        handmodel.levels(table, "tt")


def test_length_without_fit_fails():
    table = sizes()
    table["device"]["M11"]["l"] = 8.0
    with pytest.raises(handmodel.HandModelError, match="M11"):
        handmodel.levels(table, "tt")


def test_unknown_corner_fails():
    with pytest.raises(handmodel.HandModelError, match="ss_hot"):
        handmodel.levels(sizes(), "ss_hot")


def test_beta_follows_the_squares_of_mc():
    table = sizes()
    base = handmodel.levels(table, "tt")["beta"]
    table["device"]["Mc"]["w"] *= 2
    assert handmodel.levels(table, "tt")["beta"] == pytest.approx(2 * base, rel=0.01)


def test_leakage_moves_only_the_baseline():
    table = sizes()
    low, high = (handmodel.levels(table, "tt", handmodel.Bias(ileak=leak)) for leak in (0.05e-12, 0.5e-12))
    assert high["outa_base_v"] > low["outa_base_v"]
    assert high["vcasb_v"] == low["vcasb_v"] and high["vin_v"] == low["vin_v"]


def test_main_prints_three_corners(capsys):
    assert handmodel.main(["--sizes", str(ROOT / "blocks/pixel_fe/sizes.toml")]) == 0
    header, *rows = capsys.readouterr().out.splitlines()
    assert header.split() == ["figure", *CORNERS]
    assert {row.split()[0] for row in rows} >= {"vtrip_v", "outa_base_v", "vin_v", "current_na"}


def test_main_reports_a_garbled_table(cases, capsys):
    assert handmodel.main(["--sizes", str(ROOT / "blocks/pixel_fe/sizes.toml"), "--table", str(cases / "handmodel_garbled.toml")]) == 1
    assert "error" in capsys.readouterr().err


def test_stub_bias_reads_the_stub_and_the_bias_table():
    bias = stub_bias()
    text = (ROOT / "blocks/pixel_fe/benches/bias_stub.spice").read_text()
    table = sizes()["bias"]
    assert bias.ibias == pytest.approx(table["ibias_na"] * 1e-9) and bias.vth_step == pytest.approx(table["vth_step_v"])
    assert bias.vin_ref == pytest.approx(table["vin_ref_v"]) and bias.idb == pytest.approx(table["idb_na"] * 1e-9)
    assert "ireset=10p" in text and bias.ireset == pytest.approx(10e-12)
    assert "ibiasp={3 * ibias}" in text and bias.ibiasp == pytest.approx(3 * bias.ibias)


def test_stub_bias_takes_a_given_bias_table(tmp_path):
    table = sizes()
    table["bias"]["ibias_na"] = 3.0
    assert handmodel.stub_bias(ROOT / "blocks/pixel_fe/benches/bias_stub.spice", table).ibiasn == pytest.approx(0.3e-9)


def write_stub(tmp_path, **changes):
    params = {"ibias": "2n", "idb": "1.4n", "ireset": "10p", "vin_ref": "0.72", "vth_step": "0.14",
              "ibiasp": "{3 * ibias}", "ibiasn": "{ibias / 10}", "icasn": "2n"}
    params.update(changes)
    text = " ".join(f"{name}={value}" for name, value in params.items() if value is not None)
    path = tmp_path / "stub.spice"
    path.write_text(f"* a bias stub\n.param {text}\n.param ishift={{(ibiasp - ibiasn) * (md_w / md_l)}}\n")
    return path


def test_stub_bias_takes_arithmetic_on_the_stub_parameters(tmp_path):
    bias = handmodel.stub_bias(write_stub(tmp_path, ibiasn="{-(1e-9 - ibias) / 10 + 0.1n}"))
    assert bias.ibiasp == pytest.approx(6e-9) and bias.ibiasn == pytest.approx(0.2e-9)


def test_missing_stub_fails(tmp_path):
    with pytest.raises(handmodel.HandModelError, match="no such bias stub"):
        handmodel.stub_bias(tmp_path / "absent.spice")


def test_stub_without_a_current_fails(tmp_path):
    with pytest.raises(handmodel.HandModelError, match="no .param idb"):
        handmodel.stub_bias(write_stub(tmp_path, idb=None))


def test_garbled_stub_value_fails(tmp_path):
    with pytest.raises(handmodel.HandModelError, match="not a number"):
        handmodel.stub_bias(write_stub(tmp_path, idb="1.4nx7"))


@pytest.mark.parametrize("value", ["{3 * md_w}", "{3 ** ibias}", "{ibias / 0}", "{3 * (ibias}", "{ibiasp / 3}"])
def test_stub_expression_beyond_arithmetic_on_its_parameters_fails(tmp_path, value):
    with pytest.raises(handmodel.HandModelError, match="ibiasp"):
        handmodel.stub_bias(write_stub(tmp_path, ibiasp=value))


# the response to a hit, against the threshold and gain benches

# For 20 e- at tt the bench's OUTA reaches 21 mV 4 us after the hit while the charge left at IN is worth 17 mV,
# an overshoot that the first-order amplifier of the behavioural model cannot make.
THRESHOLD_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the behavioural threshold gives 204 e- at tt and "
                                                       "194 e- at ss_cold against 175.6 and 162.1 e- on the bench")


@pytest.fixture(scope="module")
def bench_threshold(deck_figures):
    return lambda name: deck_figures("threshold", name)["threshold_e"]


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=THRESHOLD_MISS), pytest.param("ss_cold", marks=THRESHOLD_MISS), "ff_hot"])
def test_threshold_against_bench(bench_threshold, corner):
    # the plan holds the hand model's threshold within 15 % of the bench at tt
    assert handmodel.threshold(sizes(), corner, stub_bias())["threshold_e"] == pytest.approx(bench_threshold(corner), rel=0.15)


def test_gain_against_bench_at_tt(tmp_path):
    typical = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}["tt"]
    code, text = kit.run_deck(ROOT / "blocks/pixel_fe/benches/gain.spice", tmp_path, typical)
    assert code == 0, text[-2000:]
    bench = figures.parse(text, ["gain_mv_per_e"])["gain_mv_per_e"]
    model = handmodel.threshold(sizes(), "tt", stub_bias())["gain_mv_per_e"]
    assert bench / 1.5 < model < bench * 1.5


def test_threshold_rises_with_the_trip_offset_and_falls_with_the_sink():
    table, bias = sizes(), stub_bias()
    base = handmodel.threshold(table, "tt", bias, steps=14)["threshold_e"]
    assert handmodel.threshold(table, "tt", bias, steps=14, offset_v=5e-3)["threshold_e"] > base
    assert handmodel.threshold(table, "tt", bias, steps=14, offset_v=-5e-3)["threshold_e"] < base
    assert handmodel.threshold(table, "tt", bias, steps=14, sink_scale=1.1)["threshold_e"] < base
    assert handmodel.threshold(table, "tt", bias, steps=14, sink_scale=0.9)["threshold_e"] > base


@pytest.mark.parametrize("change, side", [({"window_s": 0.05e-6}, "upper"), ({"offset_v": -1.0}, "lower")])
def test_threshold_search_at_a_bound_fails(change, side):
    # 50 ns is too short for any charge to fire, and a trip 1 V below the baseline fires at once
    with pytest.raises(handmodel.SearchBound) as bound:
        handmodel.threshold(sizes(), "tt", stub_bias(), **change)
    assert bound.value.side == side


@pytest.mark.parametrize("side, cf_end", [("upper", 0), ("lower", 1)])
def test_seed_reads_a_search_at_its_bound_as_a_side_of_the_aim(monkeypatch, side, cf_end):
    # a Cf whose search ends above every charge is too large, and one that fires at every charge too small
    real = handmodel.threshold

    def bounded(*args, **kwargs):
        # the dispersion estimate passes steps, and the Cf search does not
        if kwargs:
            return real(*args, **kwargs)
        raise handmodel.SearchBound(side, "stand-in")

    monkeypatch.setattr(handmodel, "threshold", bounded)
    cf = handmodel.seed(sizes(), stub_bias())["feedback"]["cf_ff"]
    assert cf == pytest.approx(handmodel.CF_RANGE_FF[cf_end], abs=1e-4)


def test_threshold_falls_with_the_leakage():
    table, bias = sizes(), stub_bias()
    low, high = (handmodel.threshold(table, "tt", replace(bias, ileak=ileak))["threshold_e"] for ileak in (0.05e-12, 0.5e-12))
    assert low > high


def test_dispersion_follows_the_mismatch_coefficients(monkeypatch):
    table, bias = sizes(), stub_bias()
    base = handmodel.dispersion(table, "tt", bias)["dispersion_e"]
    for kind, coefficient in list(handmodel.AVT_MV_UM.items()):
        monkeypatch.setitem(handmodel.AVT_MV_UM, kind, 2 * coefficient)
    monkeypatch.setattr(handmodel, "WIDTH_SIGMA_UM", 2 * handmodel.WIDTH_SIGMA_UM)
    assert handmodel.dispersion(table, "tt", bias)["dispersion_e"] == pytest.approx(2 * base, rel=0.02)


def test_parallel_noise_follows_the_currents_on_in():
    # the leakage, M5 and Mc all pass through IN, and M5 and Mc carry most of it whatever the leakage
    table, bias = sizes(), stub_bias()

    def on_in(ileak):
        found = handmodel.levels(table, "tt", replace(bias, ileak=ileak))
        return ileak + (found["steer_pa"] + found["beta"] * found["nf_charge_pa"]) * 1e-12

    low, high = (handmodel.enc(table, "tt", replace(bias, ileak=ileak))["enc_parallel_e"] for ileak in (0.05e-12, 0.5e-12))
    assert high / low == pytest.approx(math.sqrt(on_in(0.5e-12) / on_in(0.05e-12)), rel=1e-6)
    assert 1 < high / low < math.sqrt(10) / 2


SEED_MISS = pytest.mark.xfail(strict=True, reason="listed miss (figures with Mf 1.2 um wide): the seed grows M11 to 0.35 by 14 um, which takes C_OUTA "
                                                  "from 15 to 51 fF and the threshold from 200 to 272 e-, so its "
                                                  "dispersion at the gain floor stays at 38.0 e- against 30 e-")


@SEED_MISS
def test_seed_puts_cf_in_its_window(tmp_path):
    out = tmp_path / "seed.toml"
    assert handmodel.main(["--sizes", str(ROOT / "blocks/pixel_fe/sizes.toml"), "--seed-out", str(out)]) == 0
    seed = netlist.read_sizes(out)
    assert handmodel.CF_RANGE_FF[0] <= seed["feedback"]["cf_ff"] <= handmodel.CF_RANGE_FF[1]
    assert handmodel.dispersion(seed, "tt", stub_bias())["dispersion_floor_e"] <= handmodel.DISPERSION_LIMIT_E


def test_seed_grows_only_the_devices_behind_a_large_part():
    table, bias = sizes(), stub_bias()
    found = handmodel.dispersion(table, "tt", bias)
    share = handmodel.DISPERSION_LIMIT_E / math.sqrt(len(handmodel.MATCHED)) * found["dispersion_e"] / found["dispersion_floor_e"]
    large = {name for part, names in handmodel.MATCHED.items() if found[f"{part}_e"] > share for name in names}
    seed = handmodel.seed(table, bias)
    grown = {name for name in table["device"] if seed["device"][name] != table["device"][name]}
    assert grown == large and "M10" in grown
    for name in grown:
        old, new = table["device"][name], seed["device"][name]
        assert new["l"] > old["l"] and new["w"] / new["l"] == pytest.approx(old["w"] / old["l"], rel=1e-3)


@pytest.mark.parametrize("margin, grows", [(1.01, False), (0.99, True)])
def test_seed_limit_at_the_edge_of_the_sink_share(monkeypatch, margin, grows):
    # the limit is set so that the sink part sits 1 % inside or outside its share
    table, bias = sizes(), stub_bias()
    found = handmodel.dispersion(table, "tt", bias)
    floor = found["dispersion_floor_e"] / found["dispersion_e"]
    monkeypatch.setattr(handmodel, "DISPERSION_LIMIT_E", found["sink_e"] * floor * math.sqrt(len(handmodel.MATCHED)) * margin)
    seed = handmodel.seed(table, bias)
    assert (seed["device"]["M10"] != table["device"]["M10"]) == grows


def test_seed_without_a_long_enough_fit_fails(monkeypatch):
    monkeypatch.setattr(handmodel, "DISPERSION_LIMIT_E", 1.0)
    with pytest.raises(handmodel.HandModelError, match="rerun"):
        handmodel.seed(sizes(), stub_bias())


@pytest.mark.parametrize("name", ["Mc", "Mf"])
def test_capacitances_without_a_device_fail(name):
    table = sizes()
    del table["device"][name]
    with pytest.raises(handmodel.HandModelError, match=name):
        handmodel.capacitances(table)


def test_capacitances_sum_their_parts():
    table = sizes()
    found = handmodel.capacitances(table)
    m1 = table["device"]["M1"]
    assert found["c_in_ff"] == pytest.approx(2.0 + 0.24 + table["wiring"]["in_ff"] + table["feedback"]["cf_ff"]
                                             + handmodel.COX_FF_PER_UM2 * m1["w"] * m1["l"] / 3
                                             + handmodel.EDGE_FF_PER_UM * (table["device"]["M5"]["w"] + table["device"]["Mc"]["w"]))
    mf, mc, m7 = (table["device"][name] for name in ("Mf", "Mc", "M7"))
    assert found["c_nf_ff"] == pytest.approx(handmodel.HV_COX_FF_PER_UM2 * (mf["w"] * mf["l"] + mc["w"] * mc["l"]) / 4
                                             + handmodel.EDGE_FF_PER_UM * (m7["w"] + mf["w"])
                                             + handmodel.HV_OVERLAP_FF_PER_UM * (mf["w"] + 2 * mc["w"]))


def test_reset_noise_barely_follows_the_leakage():
    # N, the currents on IN over the loop's M5*M7/IRESET, moves far less than the leakage, since M5 and Mc
    # carry most of what passes through IN
    table, bias = sizes(), stub_bias()

    def shots(ileak):
        found = handmodel.levels(table, "tt", replace(bias, ileak=ileak))
        steer, dump = found["steer_pa"], found["nf_charge_pa"]
        return (ileak * 1e12 + steer + found["beta"] * dump) / (steer * dump / (bias.ireset * 1e12))

    low, high = (handmodel.enc(table, "tt", replace(bias, ileak=ileak))["enc_reset_e"] for ileak in (0.05e-12, 0.5e-12))
    assert high / low == pytest.approx(math.sqrt(shots(0.5e-12) / shots(0.05e-12)), rel=1e-6)
    assert 1 < high / low < 1.05
    assert 1.0 < low < 20.0


def test_dispersion_at_the_gain_floor_scales_with_the_gain():
    found = handmodel.dispersion(sizes(), "tt", stub_bias())
    gain = 1.602177e-19 / (sizes()["feedback"]["cf_ff"] * 1e-15) * 1e3
    assert found["dispersion_floor_e"] == pytest.approx(found["dispersion_e"] * gain / 0.45)


def test_outa_capacitance_against_bench(bench):
    # the quiescent bench reads C_OUTA from OUTA's admittance at 1 MHz; a part counted twice or missed shows
    assert handmodel.capacitances(sizes())["c_outa_ff"] == pytest.approx(bench("tt")["couta_ff"], rel=0.15)


# recovery after 600 e-, against the recovery bench

RECOVERY_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the behavioural undershoot is 75, 49 and 85 mV "
                                                      "at tt, ss_cold and ff_hot against 155, 203 and 152 mV on the bench")


@pytest.mark.parametrize("corner", [pytest.param(name, marks=RECOVERY_MISS) for name in ("tt", "ss_cold", "ff_hot")])
def test_undershoot_against_bench(deck_figures, corner):
    bench = deck_figures("recovery", corner)["undershoot_mv"]
    model = handmodel.recovery(sizes(), corner, stub_bias())["undershoot_mv"]
    assert bench / 1.5 < model < bench * 1.5


@pytest.mark.xfail(strict=True, reason="listed miss: with Mf at 4.8 um the hand model's undershoot at tt no longer falls with "
                   "the leakage (73.6 mV at 0.05 pA against 74.9 mV at 0.5 pA), while the recovery bench's does")
def test_undershoot_falls_with_the_leakage_and_grows_without_the_coupling(monkeypatch):
    table, bias = sizes(), stub_bias()
    low, high = (handmodel.recovery(table, "tt", replace(bias, ileak=ileak))["undershoot_mv"] for ileak in (0.05e-12, 0.5e-12))
    assert low > high > 0
    base = handmodel.recovery(table, "tt", bias)["undershoot_mv"]
    monkeypatch.setattr(handmodel, "OVERLAP_FF_PER_UM", 0.0)
    assert handmodel.recovery(table, "tt", bias)["undershoot_mv"] > base


def test_peak_stops_at_the_ceiling():
    found = handmodel.recovery(sizes(), "tt", stub_bias())
    levels = handmodel.levels(sizes(), "tt", stub_bias())
    assert found["peak_mv"] < (levels["vdd_v"] - 3 * 0.025852 - levels["outa_base_v"]) * 1e3
    assert found["peak_mv"] > 0.9 * (levels["vdd_v"] - 3 * 0.025852 - levels["outa_base_v"]) * 1e3


# 1/f noise

def test_flicker_coefficients_against_the_kit(tmp_path):
    typical = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}["tt"]
    code, text = kit.run_deck(ROOT / "tests/cases/flicker_kit.spice", tmp_path, typical)
    assert code == 0, text[-2000:]
    found = figures.parse(text, ["k_nmos", "k_pmos"])
    assert handmodel.FLICKER_V2_UM2["nmos"] == pytest.approx(found["k_nmos"], rel=0.15)
    assert handmodel.FLICKER_V2_UM2["pmos"] == pytest.approx(found["k_pmos"], rel=0.15)


def test_cr_rc_weights_against_a_numerical_integral():
    # |H|^2 of CR-RC with equal time constants, over white and 1/f noise, against e^2/8 and e^2/2
    def integral(weight):
        total, x = 0.0, 1e-6
        while x < 1e6:
            step = x * 1e-3
            total += weight(x + step / 2) * x ** 2 / (1 + x ** 2) ** 2 * step
            x += step
        return total

    peak = 1 / math.e
    white = integral(lambda x: 1.0) / (2 * math.pi)
    flicker = integral(lambda x: 1.0 / x)
    assert white / peak ** 2 == pytest.approx(math.e ** 2 / 8, rel=1e-3)
    assert flicker / peak ** 2 == pytest.approx(math.e ** 2 / 2, rel=1e-3)


def test_flicker_noise_follows_its_coefficients(monkeypatch):
    table, bias = sizes(), stub_bias()
    base = handmodel.enc(table, "tt", bias)
    monkeypatch.setitem(handmodel.FLICKER_V2_UM2, "nmos", 4 * handmodel.FLICKER_V2_UM2["nmos"])
    monkeypatch.setitem(handmodel.FLICKER_V2_UM2, "pmos", 4 * handmodel.FLICKER_V2_UM2["pmos"])
    found = handmodel.enc(table, "tt", bias)
    assert found["enc_flicker_e"] == pytest.approx(2 * base["enc_flicker_e"], rel=1e-6)
    assert found["enc_flicker_slow_e"] == pytest.approx(2 * base["enc_flicker_slow_e"], rel=1e-6)
    assert found["enc_series_e"] == pytest.approx(base["enc_series_e"], rel=1e-9)


def test_slow_flicker_shrinks_as_the_loop_corner_nears_the_window():
    # the loop's corner is M5*M7/IRESET over n*UT*2*pi*Cf, and more leakage moves M5 and M7 closer together
    table, bias = sizes(), stub_bias()
    low, high = (handmodel.enc(table, "tt", replace(bias, ileak=ileak)) for ileak in (0.05e-12, 0.5e-12))
    assert high["loop_corner_khz"] > low["loop_corner_khz"]
    assert high["enc_flicker_slow_e"] < low["enc_flicker_slow_e"]
