import re
import tomllib

import pytest

from cochargesizer import coupling, kit, netlist


def sizes(root):
    return netlist.read_sizes(root / "blocks/pixel_fe/sizes.toml")


def template(root):
    return (root / "blocks/pixel_fe/pixel_fe.spice.in").read_text()


def test_renders_every_device(root):
    text = netlist.render(template(root), sizes(root))
    assert "{" not in text
    assert "XM5 IN VCASB n5 VDD sg13_lv_pmos w=0.15u l=14u" in text
    assert " m=" not in text


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(netlist.SizeError, match="no such file"):
        netlist.read_sizes(tmp_path / "sizes.toml")


def test_garbled_sizes_fail(cases):
    with pytest.raises(netlist.SizeError):
        netlist.read_sizes(cases / "garbled_sizes.toml")


def test_width_just_below_kit_minimum_fails(cases):
    with pytest.raises(netlist.SizeError, match="below the kit"):
        netlist.read_sizes(cases / "narrow_m5.toml")


def test_width_at_kit_minimum_passes(cases, tmp_path):
    text = (cases / "narrow_m5.toml").read_text().replace("0.149", "0.15")
    (tmp_path / "sizes.toml").write_text(text)
    assert netlist.read_sizes(tmp_path / "sizes.toml")["device"]["M5"]["w"] == 0.15


def test_device_missing_from_sizes_fails(root):
    table = sizes(root)
    del table["device"]["M7"]
    with pytest.raises(netlist.SizeError, match="M7"):
        netlist.render(template(root), table)


def test_wrong_type_fails(root):
    table = sizes(root)
    table["device"]["M11"]["type"] = "nmos"
    with pytest.raises(netlist.SizeError, match="M11"):
        netlist.render(template(root), table)


def test_main_writes_netlist_and_parameters(root, tmp_path):
    out, params = tmp_path / "pixel_fe.spice", tmp_path / "pixel_fe_sizes.spice"
    assert netlist.main(["--sizes", str(root / "blocks/pixel_fe/sizes.toml"), "--template", str(root / "blocks/pixel_fe/pixel_fe.spice.in"),
                         "--out", str(tmp_path)]) == 0
    m1 = sizes(root)["device"]["M1"]
    assert f".param m1_w={m1['w']:g}u m1_l={m1['l']:g}u" in params.read_text()
    assert f".param cf_design={sizes(root)['feedback']['cf_ff']:g}f" in params.read_text()
    assert out.read_text().startswith("* pixel front-end")
    assert "Cf OUTA IN" not in out.read_text()


def test_prelayout_adds_feedback_and_wiring(root):
    table = sizes(root)
    text = netlist.prelayout(netlist.render(template(root), table), table)
    assert f"Cf OUTA IN {table['feedback']['cf_ff']:g}f\n" in text
    assert f"Cwire_in IN VSS {table['wiring']['in_ff']:g}f\n" in text
    assert text.rstrip().endswith(".ends pixel_fe")


def test_missing_feedback_table_fails(root, tmp_path):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text().replace("[feedback]", "[feedback_unused]")
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(netlist.SizeError, match="feedback"):
        netlist.read_sizes(tmp_path / "sizes.toml")


def test_feedback_of_zero_fails(root, tmp_path):
    text, count = re.subn(r"(?m)^cf_ff = .*$", "cf_ff = 0.0", (root / "blocks/pixel_fe/sizes.toml").read_text())
    assert count == 1
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(netlist.SizeError, match="cf_ff"):
        netlist.read_sizes(tmp_path / "sizes.toml")


def test_main_fails_on_missing_sizes(tmp_path):
    assert netlist.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert list(tmp_path.iterdir()) == []


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_limits_with_unknown_kit_fail(root, tmp_path):
    text = (root / "signoff/pixel_fe.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(tmp_path / "limits.toml")


def test_corners_of_the_specification(root):
    corners = kit.corners(root / "signoff/pixel_fe.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert dict(corners[1].params)["ileak"] == "0.05p"
    assert kit.corner_lines("ss")[0].endswith("cornerMOSlv.lib mos_ss")


def test_unknown_process_fails():
    with pytest.raises(kit.KitError):
        kit.corner_lines("tf")


# series repeats

def test_repeats_render_as_series_instances(root):
    text = netlist.render(template(root), sizes(root))
    assert "XMt_1 n4 IBIASP mts VDD sg13_lv_pmos w=0.5u l=2u" in text
    assert "XMt_2 mts IBIASP VDD VDD sg13_lv_pmos w=0.5u l=2u" in text
    assert "XM8_1 n8 IBIASN m8s VSS sg13_lv_nmos w=0.3u l=4u" in text


def test_parameters_carry_the_segment(root):
    text = netlist.parameters(sizes(root))
    assert ".param mt_w=0.5u mt_l=4u mt_segment=2u" in text
    assert ".param m5_w=0.15u m5_l=14u m5_segment=14u" in text


def test_repeats_that_differ_from_the_template_fail(root):
    table = sizes(root)
    table["device"]["Mt"]["repeats"] = 3
    with pytest.raises(netlist.SizeError, match="Mt has 3 repeats"):
        netlist.render(template(root), table)


def test_repeats_dropped_from_the_sizes_fail(root):
    table = sizes(root)
    del table["device"]["M8"]["repeats"]
    with pytest.raises(netlist.SizeError, match="M8 has 1 repeats"):
        netlist.render(template(root), table)


def test_whole_length_on_a_repeated_device_fails(root):
    text = template(root).replace("{Mt.segment}", "{Mt.l}", 1)
    with pytest.raises(netlist.SizeError, match="Mt has repeats"):
        netlist.render(text, sizes(root))


@pytest.mark.parametrize("repeats, message", [(0, "whole number"), (1.5, "whole number"), (True, "whole number")])
def test_garbled_repeats_fail(root, tmp_path, repeats, message):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text().replace("[device.M1]\n", f"[device.M1]\nrepeats = {str(repeats).lower()}\n", 1)
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(netlist.SizeError, match=message):
        netlist.read_sizes(tmp_path / "sizes.toml")


@pytest.mark.parametrize("name, kind, length, fails", [("M1", "nmos", 0.26, False), ("M1", "nmos", 0.258, True),
                                                     ("Mc", "hv_nmos", 0.9, False), ("Mc", "hv_nmos", 0.898, True)])
def test_segment_at_the_kit_minimum(root, tmp_path, name, kind, length, fails):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text()
    text = re.sub(rf"(\[device\.{name}\]\ntype = \"{kind}\"\nw = [\d.]+\nl = )[\d.]+", rf"\g<1>{length}\nrepeats = 2", text)
    assert "repeats = 2" in text.split(f"[device.{name}]")[1].split("[device")[0]
    (tmp_path / "sizes.toml").write_text(text)
    if fails:
        with pytest.raises(netlist.SizeError, match="segments below the kit"):
            netlist.read_sizes(tmp_path / "sizes.toml")
    else:
        assert netlist.read_sizes(tmp_path / "sizes.toml")["device"][name]["repeats"] == 2


def test_written_sizes_keep_their_repeats(root, tmp_path):
    path = netlist.write_sizes(sizes(root), tmp_path / "sizes.toml", "round trip")
    again = netlist.read_sizes(path)
    assert again["device"]["Mt"]["repeats"] == 2 and "repeats" not in again["device"]["M1"]


# the whole sizes file is checked before anything is written, and every error names the file

OUTPUTS = ("pixel_fe.spice", "pixel_fe_prelayout.spice", "pixel_fe_sizes.spice")


def run_main(root, sizes_path, folder):
    return netlist.main(["--sizes", str(sizes_path), "--template", str(root / "blocks/pixel_fe/pixel_fe.spice.in"),
                         "--out", str(folder)])


def test_size_error_names_the_file(cases):
    path = cases / "m5_width_text.toml"
    with pytest.raises(netlist.SizeError, match=re.escape(f"{path}: M5: w must be a number of um")):
        netlist.read_sizes(path)


def test_render_error_names_the_sizes_file(root):
    table = sizes(root)
    del table["device"]["M7"]
    with pytest.raises(netlist.SizeError, match=re.escape("blocks/pixel_fe/sizes.toml: no size for M7")):
        netlist.render(template(root), table, "blocks/pixel_fe/sizes.toml")


def test_main_names_the_sizes_file(root, cases, tmp_path, capsys):
    assert run_main(root, cases / "m5_width_text.toml", tmp_path) == 1
    assert capsys.readouterr().err == f"error: {cases / 'm5_width_text.toml'}: M5: w must be a number of um\n"


def test_sizes_without_cf_layer_fail(cases):
    with pytest.raises(netlist.SizeError, match=re.escape(f"{cases / 'no_cf_layer.toml'}: no feedback.layer")):
        netlist.read_sizes(cases / "no_cf_layer.toml")


def test_main_without_cf_layer_writes_nothing(root, cases, tmp_path, capsys):
    assert run_main(root, cases / "no_cf_layer.toml", tmp_path) == 1
    assert "no feedback.layer" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_main_without_cf_layer_keeps_the_outputs_there(root, cases, tmp_path):
    before = {}
    for number, name in enumerate(OUTPUTS):
        (tmp_path / name).write_bytes(f"* previous output {number}\n".encode())
        before[name] = (tmp_path / name).read_bytes()
    assert run_main(root, cases / "no_cf_layer.toml", tmp_path) == 1
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_main_replaces_the_outputs_whole(root, tmp_path):
    for name in OUTPUTS:
        (tmp_path / name).write_text("* previous output\n")
    assert run_main(root, root / "blocks/pixel_fe/sizes.toml", tmp_path) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS), "a temporary file is left"
    assert all("previous" not in (tmp_path / name).read_text() for name in OUTPUTS)


def edited(root, tmp_path, old, new):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text()
    assert text.count(old) == 1
    (tmp_path / "sizes.toml").write_text(text.replace(old, new))
    return tmp_path / "sizes.toml"


def test_cf_on_another_layer_fails(root, tmp_path):
    path = edited(root, tmp_path, 'layer = "metal2"', 'layer = "metal3"')
    with pytest.raises(netlist.SizeError, match=re.escape(f"{path}: feedback.layer = 'metal3'")):
        netlist.read_sizes(path)


def test_cf_of_another_width_fails(root, tmp_path):
    path = edited(root, tmp_path, "width_um = 0.2", "width_um = 0.21")
    with pytest.raises(netlist.SizeError, match=re.escape(f"{path}: feedback.width_um = 0.21 um")):
        netlist.read_sizes(path)


def drawn_error_pct(table):
    feedback = table["feedback"]
    return 100 * (coupling.hand_estimate(feedback) - feedback["cf_ff"]) / feedback["cf_ff"]


def test_committed_cf_agrees_with_its_drawn_length_with_margin(root):
    # 0.06 % against a tolerance of 2 %
    assert abs(drawn_error_pct(sizes(root))) < netlist.CF_TOLERANCE_PCT / 10


@pytest.mark.parametrize("off_pct, fails", [(1.9, False), (-1.9, False), (2.1, True), (-2.1, True), (-20.0, True)])
def test_cf_against_its_drawn_length(root, tmp_path, off_pct, fails):
    feedback = sizes(root)["feedback"]
    per_um = coupling.hand_estimate(dict(feedback, length_um=1.0))
    length = feedback["cf_ff"] * (1 + off_pct / 100) / per_um
    path = edited(root, tmp_path, f"length_um = {feedback['length_um']:g}", f"length_um = {length!r}")
    if fails:
        with pytest.raises(netlist.SizeError, match=re.escape(f"{path}: feedback.cf_ff = 0.11 fF") + ".*" + re.escape(f"{off_pct:+.1f} %, beyond 2 %")):
            netlist.read_sizes(path)
    else:
        assert drawn_error_pct(netlist.read_sizes(path)) == pytest.approx(off_pct)


def test_cf_drawn_20_pct_long_fails(cases):
    with pytest.raises(netlist.SizeError, match=re.escape("gives 0.1321 fF by Magic's sidewall rule, +20.1 %, beyond 2 %; 0.11 fF needs length_um = 1.12")):
        netlist.read_sizes(cases / "cf_long.toml")


# where the three netlists go: build/NAME under the working folder, or the folder that --out gives

def tree(folder):
    """Every file under folder, with its bytes and its time of change."""
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in folder.rglob("*") if path.is_file()}


def test_main_writes_into_the_build_folder_of_the_block(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert netlist.main(["--block", str(root / "blocks/pixel_fe")]) == 0
    assert sorted(path.name for path in (tmp_path / "build/pixel_fe").iterdir()) == sorted(OUTPUTS)
    assert capsys.readouterr().out.splitlines() == [f"wrote build/pixel_fe/{name}" for name in OUTPUTS]


def test_out_moves_every_output(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "work").mkdir()
    monkeypatch.chdir(tmp_path / "work")
    before = tree(root / "build")
    out = tmp_path / "elsewhere"
    assert netlist.main(["--block", str(root / "blocks/pixel_fe"), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(OUTPUTS)
    assert (out / "pixel_fe.spice").read_text().startswith("* pixel front-end")
    assert "Cf OUTA IN" in (out / "pixel_fe_prelayout.spice").read_text()
    assert ".param cf_design=" in (out / "pixel_fe_sizes.spice").read_text()
    assert capsys.readouterr().out.splitlines() == [f"wrote {out / name}" for name in OUTPUTS]
    assert list((tmp_path / "work").iterdir()) == [], "a build folder under the working folder"
    assert tree(root / "build") == before, "a file of the project's build folder was written"


def sizes_with_bias(root, tmp_path, line):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text().replace("ibias_na = 4.2", line)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("line, message", [("ibias = 4.2", "bias.ibias: a key is a parameter name and its unit"),
                                           ("ibias_na = 0.0", "bias.ibias_na must be a positive number"),
                                           ("ibias_na = -0.001", "bias.ibias_na must be a positive number"),
                                           ('ibias_na = "4.2n"', "bias.ibias_na must be a positive number")])
def test_bias_that_the_stub_cannot_take_fails(root, tmp_path, line, message):
    with pytest.raises(netlist.SizeError, match=message):
        netlist.read_sizes(sizes_with_bias(root, tmp_path, line))


def test_bias_current_just_above_zero_and_a_negative_level_read(root, tmp_path):
    path = sizes_with_bias(root, tmp_path, "ibias_na = 0.001\noffset_v = -0.05")
    assert netlist.read_sizes(path)["bias"]["offset_v"] == -0.05


def test_bias_renders_as_parameters_and_writes_back(root, tmp_path):
    table = netlist.read_sizes(root / "blocks/pixel_fe/sizes.toml")
    assert ".param ibias=4.2n idb=1.4n vin_ref=0.72 vth_step=0.13\n" in netlist.parameters(table)
    netlist.write_sizes(table, tmp_path / "sizes.toml", "written back")
    assert netlist.read_sizes(tmp_path / "sizes.toml")["bias"] == table["bias"]


# sizes written back over the committed file

def test_update_keeps_comments_and_changes_only_values(root):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text()
    table = netlist.read_sizes(root / "blocks/pixel_fe/sizes.toml")
    table["device"]["M5"]["l"] = 12.5
    table["bias"]["idb_na"] = 1.75
    written = netlist.update_sizes(text, table, "a new header")
    assert written.splitlines()[0] == "# a new header"
    assert [line for line in written.splitlines()[1:] if line.startswith("#")] == \
        [line for line in text.splitlines()[1:] if line.startswith("#")]
    assert "l = 12.5" in written and "idb_na = 1.75" in written


def test_update_with_a_key_missing_on_either_side_raises(root):
    text = (root / "blocks/pixel_fe/sizes.toml").read_text()
    table = netlist.read_sizes(root / "blocks/pixel_fe/sizes.toml")
    table["bias"]["ireset_pa"] = 10.0
    with pytest.raises(netlist.SizeError, match="no line for bias.ireset_pa"):
        netlist.update_sizes(text, table, "header")
    del table["bias"]["ireset_pa"]
    del table["bias"]["idb_na"]
    with pytest.raises(netlist.SizeError, match="bias.idb_na is in the sizes file"):
        netlist.update_sizes(text, table, "header")
