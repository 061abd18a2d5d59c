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


@pytest.mark.xfail(strict=True, reason="listed miss: with Mf at 4.8 um Mc sinks at most beta times IRESET, about 0.3 pA, "
                   "so 1 pA sourced into IN still latches the loop at tt (V(IN) 0.89 V, OUTA 4 mV); it held with Mf at 1.2 um")
def test_loop_holds_a_picoampere_sourced_into_in(root, cases, tmp_path, typical):
    # 1 pA sourced into IN latched the loop before the compensation
    extra = (cases / "latched_in.spice").read_text().splitlines()
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/quiescent.spice", tmp_path, typical, extra)
    assert code == 0, text[-2000:]
    assert 0.4 < figures.parse(text, ["vin_v"])["vin_v"] < 1.05


def test_latched_operating_point_fails(root, cases, tmp_path, typical):
    extra = (cases / "latched_in_high.spice").read_text().splitlines()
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

    # M1, M5 and Mc add about 0.4 fF by the kit's operating-point capacitances at tt, and Cf adds the rest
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
    # OUTA held at its baseline (0.72 V at tt) by a source has no AC response, so its imaginary part never crosses zero
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/loop.spice", tmp_path, typical, ["Vhold outa 0 0.72"])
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
    extra = (cases / "latched_in_high.spice").read_text().splitlines()
    code, text = kit.run_deck(root / f"blocks/pixel_fe/benches/{deck}.spice", tmp_path, typical, extra)
    assert code != 0
    with pytest.raises(figures.FigureError):
        figures.parse(text, [figure])


def test_threshold_follows_the_step(root, tmp_path, typical):
    # 10 mV more step lowers the OUTA baseline by 10 mV at tt (quiescent bench), and at about 1.25 mV/e the
    # charge must rise by some 8 e-; a swapped sense or a factor of 2 falls outside
    found = {}
    for step in (0.14, 0.15):
        code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / str(step), typical, [f".param vth_step={step}"])
        assert code == 0, text[-2000:]
        found[step] = figures.parse(text, ["threshold_e"])["threshold_e"]
    assert found[0.15] - found[0.14] == pytest.approx(10.5, abs=3)


def test_threshold_follows_the_feedback_spread(root, tmp_path, typical):
    # 0.011 fF more feedback asks for 0.2 V times 0.011 fF more charge at the trip, about 14 e- by hand;
    # the ballistic deficit and the stray feedback leave about 9 e- each way at tt
    found = {}
    for delta in (-0.1, 0.1):
        code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / str(delta), typical, [f".param cf_delta={delta}"])
        assert code == 0, text[-2000:]
        found[delta] = figures.parse(text, ["threshold_e"])["threshold_e"]
    assert found[0.1] - found[-0.1] == pytest.approx(17.6, abs=6)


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


def test_twice_window_threshold_is_the_threshold_bench_at_twice_the_window(root, tmp_path):
    # the same search with hit_window doubled by hand; a window left at 5 us gives another charge at ff_hot,
    # where the discriminator's delay at the threshold is longest
    typical = next(corner for corner in kit.corners(root / "signoff/pixel_fe.limits.toml") if corner.name == "ff_hot")
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold_2w.spice", tmp_path / "2w", typical)
    assert code == 0, text[-2000:]
    twice = figures.parse(text, ["threshold_2w_e"])["threshold_2w_e"]
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / "10u", typical, [".param hit_window=10u"])
    assert code == 0, text[-2000:]
    assert twice == figures.parse(text, ["threshold_e"])["threshold_e"]
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/threshold.spice", tmp_path / "5u", typical)
    assert twice < figures.parse(text, ["threshold_e"])["threshold_e"] - 1


def test_ibiasn_ratio_copies_against_the_instances(root, cases, tmp_path, typical):
    # the quiescent bench reads its currents from copies at the pixel's node voltages, because the extracted
    # netlist renumbers the devices; on the pre-layout netlist the instances can be read directly
    code, text = kit.run_deck(cases / "quiescent_probes.spice", tmp_path / "probes", typical)
    assert code == 0, text[-2000:]
    probes = figures.parse(text, ["probe_m0_na", "probe_m8_na", "probe_m7_pa"])
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/quiescent.spice", tmp_path / "copies", typical)
    assert code == 0, text[-2000:]
    copies = figures.parse(text, ["ibias_na", "ibiasn_na", "ibiasn_ratio", "nf_charge_pa"])
    assert copies["ibias_na"] == pytest.approx(probes["probe_m0_na"], rel=0.01)
    assert copies["ibiasn_na"] == pytest.approx(probes["probe_m8_na"], rel=0.01)
    assert copies["nf_charge_pa"] == pytest.approx(probes["probe_m7_pa"], rel=0.01)
    assert copies["ibiasn_ratio"] == pytest.approx(probes["probe_m8_na"] / probes["probe_m0_na"], rel=0.02)


@pytest.mark.parametrize("values, crossings, falling, cross_v", [
    ((1, 0.5, -0.5, -1), 1, 1, 0.45), ((-1, 1, 2, 3), 1, 0, 0.35), ((1, -1, 1, -1), 3, 2, 0.55), ((1, 2, 3, 4), 0, 0, 0)])
def test_crossing_counter(cases, tmp_path, typical, values, crossings, falling, cross_v):
    extra = [f".param n{index}={value}" for index, value in enumerate(values)]
    code, text = kit.run_deck(cases / "crossings_vectors.spice", tmp_path, typical, extra)
    assert code == 0, text[-2000:]
    found = figures.parse(text, ["crossings", "falling_crossings", "cross_v"])
    assert (found["crossings"], found["falling_crossings"]) == (crossings, falling)
    assert found["cross_v"] == pytest.approx(cross_v, abs=1e-9)


def test_filter_crossing_against_operating_point(root, tmp_path, typical):
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/filter.spice", tmp_path, typical)
    values = figures.parse(text, ["crossings", "falling_crossings", "nf_cross_v", "nf_op_v"])
    assert code == 0 and values["crossings"] == 1 and values["falling_crossings"] == 1
    assert abs(values["nf_cross_v"] - values["nf_op_v"]) < 5e-3


def test_filter_with_a_sink_on_nf_has_no_crossing(root, tmp_path, typical):
    # 20 pA drawn from nf outweighs the whole reset tail, so the net current into nf never turns
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/filter.spice", tmp_path, typical, ["Idrain xdut.nf 0 20p"])
    values = figures.parse(text, ["crossings"]) if code == 0 else None
    assert values is None or values["crossings"] == 0


def test_junction_copies_add_four_junctions(root, tmp_path):
    # at ff_hot one junction of M5's width sources about 50 fA pre-layout, so four give about 0.2 pA
    corner = next(corner for corner in kit.corners(root / "signoff/pixel_fe.limits.toml") if corner.name == "ff_hot")
    code, text = kit.run_deck(root / "blocks/pixel_fe/benches/equilibrium_junction.spice", tmp_path, corner)
    assert code == 0, text[-2000:]
    values = figures.parse(text, ["junction_added_pa", "crossings", "falling_crossings"])
    assert values["junction_added_pa"] == pytest.approx(0.2, rel=0.25)
    assert values["crossings"] == 1 and values["falling_crossings"] == 1
