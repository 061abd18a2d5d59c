import re
import shutil

import pytest

from conftest import ROOT

from cochargesizer import figures, kit, noise

BENCHES = ROOT / "blocks/pixel_fe/benches"
DECKS = ["equilibrium", "gain", "hit_delay", "hit_window", "loop", "quiescent", "recovery", "response", "spurious",
         "threshold", "threshold_2w"]


@pytest.fixture(scope="module")
def typical():
    return kit.corners(ROOT / "signoff/pixel_fe.limits.toml")[0]


@pytest.fixture(scope="module", autouse=True)
def built(built_netlists):
    return built_netlists


@pytest.fixture(scope="module")
def printed(tmp_path_factory, typical):
    """Cinj as the testbench's capacitor and the shared vectors, at rest and in a transient's plot."""
    deck = tmp_path_factory.mktemp("constants") / "constants_probe.spice"
    deck.write_text("\n".join([
        "* shared constants as ngspice reads them",
        f".include {BENCHES / 'testbench.spice'}",
        f".include {BENCHES / 'rest.spice'}",
        "Vpulse pulse 0 0",
        ".control",
        "let cinj_device = @cinj[capacitance]",
        "let cinj_rest = cinj",
        "let q_rest = q",
        "print cinj_device cinj_rest q_rest",
        "tran 10n 100n",
        "let cinj_tran = cinj",
        "let q_tran = q",
        "print cinj_tran q_tran",
        "setplot $rest",
        "print vdd_v",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n")
    code, text = kit.run_deck(deck, deck.parent / "run", typical)
    assert code == 0, text[-2000:]
    return figures.parse(text, ["cinj_device", "cinj_rest", "q_rest", "cinj_tran", "q_tran", "vdd_v"])


def test_injection_capacitor_is_the_shared_value(printed):
    assert printed["cinj_device"] == pytest.approx(240e-18, rel=1e-6)
    assert printed["cinj_rest"] == printed["cinj_tran"] == printed["cinj_device"]
    assert printed["q_rest"] == printed["q_tran"] == pytest.approx(1.602177e-19, rel=1e-6)


def test_constants_and_window_are_written_once():
    # Cinj, the electron charge and the window check may appear only in their own include
    for path in sorted(BENCHES.glob("*.spice")):
        text = path.read_text()
        if path.name != "constants.spice":
            assert not re.search(r"(?i)\b240\s*(a\b|e-18)|1\.602", text), path.name
        if path.name != "rest.spice":
            assert "outside its window" not in text and "$curplot" not in text, path.name
    assert re.search(r"(?im)^Cinj\s+pulse\s+in\s+\{cinj\}\s*$", (BENCHES / "testbench.spice").read_text())


def test_noise_reads_the_shared_constants(printed):
    shared = noise.constants(BENCHES)
    assert shared.injection_f == pytest.approx(printed["cinj_device"], rel=1e-6)
    assert shared.charge == pytest.approx(printed["q_rest"], rel=1e-6)
    assert "\n".join(shared.rest) in (BENCHES / "rest.spice").read_text()


def test_noise_window_fails_a_latched_loop(tmp_path, monkeypatch, cases, typical, built_netlists):
    monkeypatch.chdir(ROOT)
    body = noise.testbench(built_netlists / "pixel_fe_prelayout.spice").splitlines() + [
        *(cases / "latched_in_high.spice").read_text().splitlines(),
        "Vpulse pulse 0 0",
        ".control",
        *noise.constants().rest,
        "quit 0",
        ".endc",
    ]
    path = noise.write(tmp_path, "latched.spice", "latched loop", noise.header_lines(None, typical), body)
    with pytest.raises(noise.NoiseError, match="outside its window"):
        noise.run(tmp_path, path)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_without_the_rest_include_fails(tmp_path, typical, deck):
    text = (BENCHES / f"{deck}.spice").read_text()
    assert text.count(".include rest.spice\n") == 1
    copy = tmp_path / f"{deck}.spice"
    copy.write_text(kit.absolute_includes(text.replace(".include rest.spice\n", ""), BENCHES))
    code, text = kit.run_deck(copy, tmp_path / "run", typical)
    assert code != 0
    assert "does not include rest.spice" in text
    with pytest.raises(figures.FigureError):
        figures.parse(text)


GARBLED = {
    "no constants": ("constants.spice", None),
    "cinj not a number": ("constants.spice", ".param cinj=two q=1.602177e-19\n"),
    "no charge": ("constants.spice", ".param cinj=240a\n"),
    "no rest": ("rest.spice", None),
    "rest without op": ("rest.spice", "* rest\n.control\nset rest = $curplot\n.endc\n"),
    "rest without its window": ("rest.spice", "* rest\n.control\nop\nset rest = $curplot\n.endc\n"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_include_fails(tmp_path, case):
    name, text = GARBLED[case]
    benches = tmp_path / "benches"
    shutil.copytree(BENCHES, benches)
    if text is None:
        (benches / name).unlink()
    else:
        (benches / name).write_text(text)
    with pytest.raises(noise.NoiseError, match=name):
        noise.constants(benches)
