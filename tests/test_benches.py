import pytest

from conftest import ROOT

from cochargesizer import figures, kit, netlist


@pytest.fixture(scope="module")
def typical():
    return kit.corners(ROOT / "signoff/pixel_fe.limits.toml")[0]


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


def test_quiescent_at_rest_passes_its_window(root, tmp_path, typical):
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/quiescent.spice", tmp_path, typical)
    values = figures.parse(text, ["current_na", "cin_ff", "vin_v"])
    assert code == 0
    assert 0.4 < values["vin_v"] < 1.05


def test_latched_operating_point_fails(root, cases, tmp_path, typical):
    extra = (cases / "latched_in.spice").read_text().splitlines()
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/quiescent.spice", tmp_path, typical, extra)
    assert code != 0
    with pytest.raises(figures.FigureError, match="window"):
        figures.parse(text)


def test_deck_without_title_fails(tmp_path, typical):
    deck = tmp_path / "bad.spice"
    deck.write_text(".op\n.end\n")
    with pytest.raises(kit.KitError, match="title"):
        kit.write_deck(deck, tmp_path / "run", typical)


def test_input_capacitance_against_hand_sum(root, tmp_path, typical):
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/quiescent.spice", tmp_path, typical)
    cin = figures.parse(text, ["cin_ff"])["cin_ff"]
    table = netlist.read_sizes(root / "blocks/pixel_fe/sizes.toml")
    drawn = 2.0 + 0.24 + table["wiring"]["in_ff"] + table["feedback"]["cf_ff"]

    # M1, M5 and M12 add about 0.4 fF by the kit's operating-point capacitances at tt, and Cf adds the rest
    # through the gain left at 1 MHz; a hand sum off by a factor of 2 falls outside
    assert drawn + 0.4 < cin < drawn + 1.4


def test_equilibrium_crossing_against_operating_point(root, tmp_path, typical):
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/equilibrium.spice", tmp_path, typical)
    values = figures.parse(text, ["crossings", "vin_cross_v", "vin_op_v"])
    assert code == 0 and values["crossings"] == 1
    assert abs(values["vin_cross_v"] - values["vin_op_v"]) < 5e-3


def test_equilibrium_without_crossing_fails(root, tmp_path, typical):
    # 20 pA sourced into IN outweighs the whole reset current, so the net current stays positive
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/equilibrium.spice", tmp_path, typical, ["Ispurious 0 in 20p"])
    assert code != 0
    with pytest.raises(figures.FigureError):
        figures.parse(text)


@pytest.mark.parametrize("deck", ["response", "hit_delay"])
def test_delay_without_a_hit_fails(root, tmp_path, typical, deck):
    # 20 e- stays far below the threshold, so OUTD never falls and no delay may be printed
    extra = [".param charge_e=20"] if deck == "response" else [".param enc_e=-1000"]
    code, text = kit.run_deck(root / f"blocks/pixel_fe/benches/{deck}.spice", tmp_path, typical, extra)
    assert code != 0
    assert "did not fall" in text
    with pytest.raises(figures.FigureError):
        figures.parse(text, ["delay_ns"])


def test_loop_without_a_band_centre_fails(root, tmp_path, typical):
    # OUTA held at its baseline by a source has no AC response, so its imaginary part never crosses zero
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/loop.spice", tmp_path, typical, ["Vhold outa 0 0.69"])
    assert code != 0
    assert "no band centre" in text
    with pytest.raises(figures.FigureError):
        figures.parse(text, ["midband_ratio", "peaking_db"])


def test_spurious_current_counts_a_known_source(root, tmp_path, typical):
    # 0.1 pA sourced into IN by an extra current source must read as 0.1 pA more than without it
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/spurious.spice", tmp_path / "bare", typical)
    assert code == 0
    bare = figures.parse(text, ["spurious_pa"])["spurious_pa"]
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/spurious.spice", tmp_path / "fed", typical, ["Iextra 0 in 0.1p"])
    assert code == 0
    assert figures.parse(text, ["spurious_pa"])["spurious_pa"] - bare == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("second_e, fires", [(200, 1.0), (0, 0.0)])
def test_recovery_counts_a_second_hit_only_when_there_is_one(root, tmp_path, typical, second_e, fires):
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/recovery.spice", tmp_path, typical, [f".param second_e={second_e}"])
    assert code == 0, text[-2000:]
    values = figures.parse(text, ["fires_50", "fires_100", "fires_200", "undershoot_mv", "settle_50us_mv"])
    assert values["fires_200"] == fires
    assert values["settle_50us_mv"] >= 0


@pytest.mark.parametrize("deck, figure", [("spurious", "spurious_pa"), ("recovery", "fires_50")])
def test_latched_loop_fails_every_bench(root, cases, tmp_path, typical, deck, figure):
    extra = (cases / "latched_in.spice").read_text().splitlines()
    code, text = kit.run_deck(root / f"blocks/pixel_fe/benches/{deck}.spice", tmp_path, typical, extra)
    assert code != 0
    with pytest.raises(figures.FigureError):
        figures.parse(text, [figure])


def test_threshold_follows_the_baseline(root, tmp_path, typical):
    # k = 11 lowers VCASB and the OUTA baseline by 6 mV at tt (quiescent bench), and the threshold rises by
    # about 1 e- per mV there, so the charge must rise by some 6 e-; a swapped sense or a factor of 2 falls outside
    found = {}
    for k in (10, 11):
        code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / str(k), typical, [f".param k_db={k}"])
        assert code == 0, text[-2000:]
        found[k] = figures.parse(text, ["threshold_e"])["threshold_e"]
    assert found[11] - found[10] == pytest.approx(5.9, abs=1.5)


@pytest.mark.parametrize("trip_e, found", [(300, 300), (618, 618), (619.5, None), (21, 21), (20.3, None), (700, None)])
def test_threshold_search_at_either_bound_fails(cases, tmp_path, typical, trip_e, found):
    # the search steps from 20 to 620 e- in ten halvings, so its last interval is 0.59 e- wide
    code, text = kit.run_deck(cases / "threshold_trip.spice", tmp_path, typical, [f".param trip_e={trip_e}"])
    if found is None:
        assert code != 0 and "ended at its" in text
        with pytest.raises(figures.FigureError):
            figures.parse(text, ["threshold_e"])
    else:
        assert code == 0, text[-2000:]
        assert figures.parse(text, ["threshold_e"])["threshold_e"] == pytest.approx(found, abs=0.6)


def test_twice_window_threshold_is_the_threshold_bench_at_twice_the_window(root, tmp_path, typical):
    # the same search with hit_window doubled by hand; a window left at 5 us or made 20 us gives another charge
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold_2w.spice", tmp_path / "2w", typical)
    assert code == 0, text[-2000:]
    twice = figures.parse(text, ["threshold_2w_e"])["threshold_2w_e"]
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / "10u", typical, [".param hit_window=10u"])
    assert code == 0, text[-2000:]
    assert twice == figures.parse(text, ["threshold_e"])["threshold_e"]
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / "5u", typical)
    assert twice < figures.parse(text, ["threshold_e"])["threshold_e"] - 1
