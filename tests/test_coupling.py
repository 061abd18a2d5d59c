import os
import subprocess
import sys

import pytest

from conftest import ROOT

from cochargesizer import coupling, figures
from cochargesizer.coupling import CouplingError

SIZES = """[device.M1]
type = "nmos"
w = 0.3
l = 0.3

[feedback]
cf_ff = 0.13
layer = "metal2"
length_um = 1.33
spacing_um = 0.45
width_um = 0.2
"""

MAGIC_2UM = [(0.21, 0.4553), (0.3, 0.3036), (0.5, 0.1744), (1.0, 0.0845)]


@pytest.fixture
def sizes(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES)
    return path


def write_netlist(folder, *lines):
    path = folder / "pixel_fe.spice"
    path.write_text("\n".join(["* NGSPICE file created from pixel_fe.ext", ".subckt pixel_fe IN OUTA VDD VSS", *lines, ".ends"]) + "\n")
    return path


def with_coupling(folder, femtofarads):
    return write_netlist(folder, f"C0 IN OUTA {femtofarads:.7f}f", "Cw54 IN VSS 1.8752e-16")


# extracted netlist

def test_sums_both_orders(cases):
    assert coupling.read_coupling(cases / "coupling_magic.spice") == pytest.approx(0.0812 + 0.049)


def test_sums_unequal_lines_in_either_order(tmp_path):
    forward = write_netlist(tmp_path, "C0 IN OUTA 0.1f", "C1 OUTA IN 0.03f")
    assert coupling.read_coupling(forward) == pytest.approx(0.13)
    backward = write_netlist(tmp_path, "C1 OUTA IN 0.03f", "C0 IN OUTA 0.1f")
    assert coupling.read_coupling(backward) == pytest.approx(0.13)


def test_other_nets_are_not_counted(cases):
    assert coupling.read_coupling(cases / "coupling_magic.spice", "IN", "VSS") == pytest.approx(0.18752)
    assert coupling.read_coupling(cases / "coupling_magic.spice", "OUTD", "IN") == 0.0


@pytest.mark.parametrize("text, femtofarads", [
    ("1.8752e-16", 0.18752),
    ("0.45534f", 0.45534),
    ("0.45534F", 0.45534),
    ("455.34a", 0.45534),
    ("0.00045534p", 0.45534),
    ("2n", 2e6),
    ("3u", 3e9),
    ("4m", 4e12),
    ("5meg", 5e21),
    ("1k", 1e18),
    ("1pF", 1e3),
    ("1E-15", 1.0),
    (".5f", 0.5),
    ("2", 2e15),
])
def test_value_suffixes(tmp_path, text, femtofarads):
    path = write_netlist(tmp_path, f"C0 IN OUTA {text}")
    assert coupling.read_coupling(path) == pytest.approx(femtofarads)


def test_comments_and_continuations(tmp_path):
    path = write_netlist(tmp_path, "* C9 IN OUTA 1f", "C0 IN OUTA 0.1f $ parallel run", "C1 OUTA", "+ IN 0.02f", "C2 IN VSS 1f ; to ground")
    assert coupling.read_coupling(path) == pytest.approx(0.12)


def test_zero_coupling_between_present_nets(tmp_path):
    path = write_netlist(tmp_path, "C0 IN VSS 0.2f", "C1 OUTA VSS 0.3f")
    assert coupling.read_coupling(path) == 0.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="no such file"):
        coupling.read_coupling(tmp_path / "absent.spice")


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(CouplingError):
        coupling.read_coupling(tmp_path)


def test_garbled_value_fails(cases):
    with pytest.raises(CouplingError, match="line 5"):
        coupling.read_coupling(cases / "coupling_garbled.spice")


def test_short_capacitor_line_fails(cases):
    with pytest.raises(CouplingError, match="line 5.*too few"):
        coupling.read_coupling(cases / "coupling_short.spice")


def test_netlist_without_the_nets_fails(cases):
    with pytest.raises(CouplingError, match="IN or OUTA"):
        coupling.read_coupling(cases / "coupling_other_cell.spice")


def test_netlist_without_one_net_fails(tmp_path):
    path = tmp_path / "half.spice"
    path.write_text("* half\nC0 IN VSS 0.2f\n")
    with pytest.raises(CouplingError, match="no net OUTA"):
        coupling.read_coupling(path)


def test_net_names_are_exact(tmp_path):
    path = tmp_path / "lower.spice"
    path.write_text("* lower case\nc0 in outa 0.13f\n")
    with pytest.raises(CouplingError):
        coupling.read_coupling(path)


# extraction rules of the kit

def test_sidewall_rule_of_metal2():
    assert coupling.sidewall_coefficient() == (40.981, -0.033)


def test_sidewall_rule_of_metal3():
    assert coupling.sidewall_coefficient("metal3") == (37.679, -0.045)


def test_pdk_root_defaults_to_opt_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert coupling.extraction_rules().is_relative_to("/opt/pdk")


def test_missing_rules_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CouplingError):
        coupling.sidewall_coefficient()


def test_rule_only_in_a_corner_variant_fails(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "ihp-sg13g2-extract.tech").write_text(
        "extract\nvariants ()\n defaultsidewall    allm1 metal1 28.735 -0.057\n"
        "variants (hrhc),(lrhc)\n defaultsidewall    allm2 metal2 45.307 -0.032\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert coupling.sidewall_coefficient("metal1") == (28.735, -0.057)
    with pytest.raises(CouplingError, match="metal2"):
        coupling.sidewall_coefficient("metal2")


def test_unknown_layer_fails():
    with pytest.raises(CouplingError, match="poly"):
        coupling.sidewall_coefficient("poly")


# hand estimate

@pytest.mark.parametrize("spacing, extracted", MAGIC_2UM)
def test_hand_estimate_matches_magic(spacing, extracted):
    geometry = {"layer": "metal2", "length_um": 2.0, "spacing_um": spacing, "width_um": 0.2}
    assert coupling.hand_estimate(geometry) == pytest.approx(extracted, rel=0.03)


@pytest.mark.parametrize("spacing, extracted", MAGIC_2UM)
def test_hand_estimate_scales_with_length(spacing, extracted):
    geometry = {"layer": "metal2", "length_um": 4.0, "spacing_um": spacing, "width_um": 0.2}
    assert coupling.hand_estimate(geometry) == pytest.approx(2 * extracted, rel=0.03)


def test_spacing_below_rule_offset_fails():
    with pytest.raises(CouplingError, match="offset"):
        coupling.hand_estimate({"layer": "metal2", "length_um": 2.0, "spacing_um": 0.02, "width_um": 0.2})


# check against sizes.toml

@pytest.mark.parametrize("error_pct", [4.95, -4.95, 0.0])
def test_inside_tolerance_passes(sizes, tmp_path, error_pct):
    result = coupling.check(sizes, with_coupling(tmp_path, 0.13 * (1 + error_pct / 100)))
    assert result["cf_error_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert result["cf_design_ff"] == 0.13
    assert result["cf_hand_ff"] == pytest.approx(1.33 * 40.981 / (0.45 - 0.033) / 1000)
    assert result["cf_hand_error_pct"] == pytest.approx(100 * (result["cf_ff"] - result["cf_hand_ff"]) / result["cf_hand_ff"])


@pytest.mark.parametrize("error_pct", [5.05, -5.05])
def test_outside_tolerance_fails(sizes, tmp_path, error_pct):
    with pytest.raises(CouplingError, match="beyond 5 %"):
        coupling.check(sizes, with_coupling(tmp_path, 0.13 * (1 + error_pct / 100)))


def test_wider_tolerance_passes(sizes, tmp_path):
    assert coupling.check(sizes, with_coupling(tmp_path, 0.143), tolerance_pct=10.5)["cf_ff"] == pytest.approx(0.143)


def test_missing_feedback_table_fails(tmp_path, cases):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.split("[feedback]")[0])
    with pytest.raises(CouplingError, match=r"\[feedback\]"):
        coupling.check(path, cases / "coupling_magic.spice")


@pytest.mark.parametrize("key", ["cf_ff", "layer", "length_um", "spacing_um", "width_um"])
def test_missing_feedback_key_fails(tmp_path, cases, key):
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(line for line in SIZES.splitlines() if not line.startswith(key + " ")))
    with pytest.raises(CouplingError, match=key):
        coupling.check(path, cases / "coupling_magic.spice")


@pytest.mark.parametrize("key, value", [("cf_ff", "0"), ("length_um", "-1.33"), ("spacing_um", "0.0"), ("width_um", "true"),
                                        ("cf_ff", '"0.13"'), ("cf_ff", "nan")])
def test_non_positive_feedback_value_fails(tmp_path, cases, key, value):
    path = tmp_path / "sizes.toml"
    lines = [f"{key} = {value}" if line.startswith(key + " ") else line for line in SIZES.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CouplingError, match=key):
        coupling.check(path, cases / "coupling_magic.spice")


# command line

def test_main_prints_figures_and_passes(sizes, tmp_path, capsys):
    assert coupling.main(["--sizes", str(sizes), "--netlist", str(with_coupling(tmp_path, 0.1312))]) == 0
    values = figures.parse(capsys.readouterr().out, ["cf_ff", "cf_design_ff", "cf_error_pct", "cf_hand_ff", "cf_hand_error_pct"])
    assert values["cf_ff"] == pytest.approx(0.1312)
    assert values["cf_error_pct"] == pytest.approx(100 * (0.1312 - 0.13) / 0.13, abs=1e-5)


def test_main_reads_signoff_netlist(sizes, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(with_coupling(tmp_path, 0.13)))
    assert coupling.main(["--sizes", str(sizes)]) == 0
    assert "cf_ff = 0.130000" in capsys.readouterr().out


def test_main_out_of_tolerance_exits_1(sizes, tmp_path, capsys):
    assert coupling.main(["--sizes", str(sizes), "--netlist", str(with_coupling(tmp_path, 0.14))]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_main_tolerance_option(sizes, tmp_path):
    assert coupling.main(["--sizes", str(sizes), "--netlist", str(with_coupling(tmp_path, 0.14)), "--tolerance", "8"]) == 0


@pytest.mark.parametrize("netlist", ["absent.spice", "coupling_garbled.spice", "coupling_short.spice", "coupling_other_cell.spice"])
def test_main_bad_netlist_exits_1(sizes, cases, capsys, netlist):
    assert coupling.main(["--sizes", str(sizes), "--netlist", str(cases / netlist)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_main_without_netlist_exits_1(sizes, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main(["--sizes", str(sizes)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_runs_as_module(sizes, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), SIGNOFF_NETLIST=str(with_coupling(tmp_path, 0.1312)))
    done = subprocess.run([sys.executable, "-m", "cochargesizer.coupling", "--sizes", str(sizes)], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "cf_ff = 0.131200" in done.stdout
