import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

KLAYOUT = shutil.which("klayout")


def draw(sizes, netlist, out, **changes):
    """Runs the generator as make gds does; changes set variables of its environment, and None drops one."""
    kit_root = changes.get("PDK_ROOT") or os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit_root}/ihp-sg13g2/libs.tech/klayout")
    environment.update(changes)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([KLAYOUT, "-zz", "-r", str(ROOT / "blocks/pixel_fe/layout.py"), "-rd", f"sizes={sizes}", "-rd", f"netlist={netlist}",
                           "-rd", f"out={out}"], env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    from cochargesizer import netlist as render

    folder = tmp_path_factory.mktemp("netlist")
    assert render.main(["--sizes", str(ROOT / "blocks/pixel_fe/sizes.toml"), "--template", str(ROOT / "blocks/pixel_fe/pixel_fe.spice.in"),
                        "--out", str(folder)]) == 0
    return folder / "pixel_fe.spice"


def test_klayout_is_installed():
    assert KLAYOUT, "klayout is not on PATH"


def test_missing_sizes_fail(netlist, tmp_path):
    done = draw(tmp_path / "none.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and not (tmp_path / "fe.gds").exists()


def test_sizes_that_differ_from_the_netlist_fail(netlist, tmp_path):
    text = re.sub(r"(\[device\.M1\]\ntype = \"nmos\"\nw = )[\d.]+", r"\g<1>0.45", (ROOT / "blocks/pixel_fe/sizes.toml").read_text())
    assert "w = 0.45" in text
    (tmp_path / "sizes.toml").write_text(text)
    done = draw(tmp_path / "sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and "differs" in done.stderr


def test_draws_the_cell(netlist, tmp_path):
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fe.gds").stat().st_size > 1000


def test_repeats_that_differ_from_the_netlist_fail(netlist, tmp_path):
    text = (ROOT / "blocks/pixel_fe/sizes.toml").read_text()
    block = text.split("[device.Mt]")[1].split("[device")[0]
    (tmp_path / "sizes.toml").write_text(text.replace(block, block.replace("repeats = 2\n", "")))
    done = draw(tmp_path / "sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode != 0 and "Mt_1" in done.stderr


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


def test_draws_through_a_temporary_name(netlist, tmp_path):
    (tmp_path / "fe.gds").write_bytes(b"previous")
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds")
    assert done.returncode == 0, done.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["fe.gds"], "a temporary file is left"
    assert (tmp_path / "fe.gds").read_bytes()[:4] == bytes([0, 6, 0, 2]), "not a GDS file"


@pytest.mark.parametrize("case, message", [
    ("no_cf_layer.toml", "no feedback.layer"),
    ("cf_long.toml", "+20.1 %, beyond 2 %"),
    ("m5_width_text.toml", "M5: w must be a number of um"),
])
def test_sizes_refused_by_the_netlist_rules_leave_the_gds(netlist, cases, tmp_path, case, message):
    (tmp_path / "fe.gds").write_bytes(b"previous")
    done = draw(cases / case, netlist, tmp_path / "fe.gds")
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert line.startswith(f"error: {cases / case}: ") and message in line, line
    assert [path.name for path in tmp_path.iterdir()] == ["fe.gds"] and (tmp_path / "fe.gds").read_bytes() == b"previous"


def test_sizes_that_differ_name_both_files(netlist, tmp_path):
    text = re.sub(r"(\[device\.M1\]\ntype = \"nmos\"\nw = )[\d.]+", r"\g<1>0.45", (ROOT / "blocks/pixel_fe/sizes.toml").read_text())
    (tmp_path / "sizes.toml").write_text(text)
    line = one_line(draw(tmp_path / "sizes.toml", netlist, tmp_path / "fe.gds").stderr)
    assert line.startswith(f"error: {tmp_path / 'sizes.toml'}: M1 differs between {netlist}"), line


def test_empty_kit_folder_names_the_klayout_folder(netlist, tmp_path):
    (tmp_path / "pdk").mkdir()
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds", PDK_ROOT=str(tmp_path / "pdk"))
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert f"no KLayout technology folder {tmp_path / 'pdk/ihp-sg13g2/libs.tech/klayout'}" in line, line
    assert not (tmp_path / "fe.gds").exists()


def test_kit_folder_without_pycells_names_them(netlist, tmp_path):
    folder = tmp_path / "pdk/ihp-sg13g2/libs.tech/klayout"
    folder.mkdir(parents=True)
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds", PDK_ROOT=str(tmp_path / "pdk"))
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert f"the KLayout technology folder {folder} has no python/sg13g2_pycell_lib library" in line, line


def test_unset_klayout_path_names_the_klayout_folder(netlist, tmp_path):
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds", KLAYOUT_PATH=None)
    assert done.returncode != 0
    line = one_line(done.stderr)
    assert "KLAYOUT_PATH is not set" in line and f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout" in line, line
    assert not (tmp_path / "fe.gds").exists()


def test_another_kit_is_refused(netlist, tmp_path):
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds", PDK="nokit")
    assert done.returncode != 0 and "PDK=nokit" in one_line(done.stderr)
    assert not (tmp_path / "fe.gds").exists()


# the metal3 track grid; these run in KLayout's python, which has klayout.db

PROBE = """
import importlib.util, json
import klayout.db as db
spec = importlib.util.spec_from_file_location("pixel_fe_layout", {layout!r})
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)
try:
{body}
except Exception as error:
    result = {{"error": type(error).__name__ + ": " + str(error)}}
print("RESULT " + json.dumps(result))
"""


def probe(tmp_path, *lines):
    """Runs lines that set result, with the layout module as layout, in KLayout; returns result, or {'error': ...} when they raised."""
    script = tmp_path / "probe.py"
    script.write_text(PROBE.format(layout=str(ROOT / "blocks/pixel_fe/layout.py"), body="\n".join("    " + line for line in lines)))
    done = subprocess.run([KLAYOUT, "-zz", "-r", str(script)], capture_output=True, text=True, timeout=120)
    found = [line[len("RESULT "):] for line in done.stdout.splitlines() if line.startswith("RESULT ")]
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return json.loads(found[0])


def tracks(tmp_path, homes, outa_home, vdd_track):
    """assign_tracks with the VSS rail at 0, homes as {net: y}."""
    points = "{" + ", ".join(f"{net!r}: db.DPoint(0, {y})" for net, y in homes.items()) + "}"
    return probe(tmp_path, f"result = layout.assign_tracks({points}, {outa_home}, 0.0, {vdd_track})")


HOMES = {"VCASD": 5.0, "IBIASN": 5.8, "VCASB": 7.5, "IRESET": 9.5, "IBIASP": 10.8, "VSHIFT": 3.8, "IDB": 3.0}


def test_tracks_keep_outa_clear_and_ireset_screened(tmp_path):
    found = tracks(tmp_path, HOMES, 8.3, 25)
    assert "error" not in found, found
    assert found["VSS"] == 0 and found["VDD"] == 25
    assert len(set(found.values())) == len(found), "two lines on one track"
    outa = found["OUTA"]
    assert outa == round(8.3 / 0.45)
    taken = set(found.values())
    assert not taken & {outa - 2, outa - 1, outa + 1, outa + 2}, "a line within two tracks of OUTA"
    assert not taken & {1, 24}, "a line next to a rail"
    assert any(min(found["IRESET"], outa) < track < max(found["IRESET"], outa) for track in taken), "no line between IRESET and OUTA"


def test_tracks_take_the_nearest_free_track_in_both_orders(tmp_path):
    # two lines whose gates sit half a track apart: the lower gate goes first and takes its own track
    low_first = tracks(tmp_path, {"VCASD": 2.7, "IBIASN": 2.9}, 8.3, 25)
    high_first = tracks(tmp_path, {"VCASD": 2.9, "IBIASN": 2.7}, 8.3, 25)
    assert low_first["VCASD"] == 6 and low_first["IBIASN"] == 7, low_first
    assert high_first["IBIASN"] == 6 and high_first["VCASD"] == 7, high_first


def test_tracks_run_out(tmp_path):
    found = tracks(tmp_path, HOMES, 2.0, 8)
    assert "no metal3 track is left" in found.get("error", ""), found


def test_ireset_alone_beside_outa_fails(tmp_path):
    # with no other line, nothing can stand between IRESET and OUTA
    found = tracks(tmp_path, {"IRESET": 9.5}, 8.3, 25)
    assert "no metal3 track is left for IRESET" in found.get("error", ""), found


def test_garbled_homes_fail(tmp_path):
    found = probe(tmp_path, "result = layout.assign_tracks({'VCASD': None}, 8.3, 0.0, 25)")
    assert "error" in found, found


def test_short_jog_keeps_the_metal2_minimum_area(tmp_path):
    area_um2, edges = probe(tmp_path, "draw = layout.Drawing('jog')", "draw.jog(0.0, 0.0, 0.0)",
                            "metal2 = db.Region(draw.top.begin_shapes_rec(draw.layout.layer(10, 0))).merged()",
                            "box = metal2.bbox()",
                            "result = [metal2.area() * 1e-6, [box.left, box.bottom, box.right, box.top]]")
    assert area_um2 >= 0.144 - 1e-9
    assert all(edge % 5 == 0 for edge in edges), f"metal2 edges {edges} (nm) off the 5 nm grid"


# the committed cell and the study's points that sizes files under tests/cases hold
SIZES = {"committed": ROOT / "blocks/pixel_fe/sizes.toml", "trial125": ROOT / "tests/cases/sizes_trial125.toml",
         "trial144": ROOT / "tests/cases/sizes_trial144.toml"}


@pytest.fixture(scope="module", params=sorted(SIZES))
def drawn(request, tmp_path_factory):
    """A cell, drawn once: its metal3 boxes and labels, its metal4 and metal5 shape counts, its labels and the
    corners of its shapes off the 5 nm grid."""
    from cochargesizer import netlist as render

    sizes = SIZES[request.param]
    folder = tmp_path_factory.mktemp(f"drawn_{request.param}")
    assert render.main(["--sizes", str(sizes), "--template", str(ROOT / "blocks/pixel_fe/pixel_fe.spice.in"), "--out", str(folder)]) == 0
    out = folder / "fe.gds"
    done = draw(sizes, folder / "pixel_fe.spice", out)
    assert done.returncode == 0, done.stderr
    found = probe(folder, "ly = db.Layout()", f"ly.read({str(out)!r})", "top = ly.top_cell()",
                  "shapes = lambda layer, kind: [s for s in top.each_shape(ly.layer(layer, kind))]",
                  "result = {'metal3': [[b.left, b.bottom, b.right, b.top] for b in (s.dbbox() for s in shapes(30, 0) if not s.is_text())],",
                  "          'metal3_labels': {s.dtext.string: s.dtext.y for s in shapes(30, 25) if s.is_text()},",
                  "          'metal4': len(shapes(50, 0)), 'metal5': len(shapes(67, 0)),",
                  "          'pulse': [s.dtext.string for s in shapes(67, 25) if s.is_text()],",
                  "          'labels': sorted({s.dtext.string for layer in (8, 10, 30, 67) for s in shapes(layer, 25) if s.is_text()})}",
                  "region = lambda layer: db.Region(top.begin_shapes_rec(ly.layer(layer, 0))).merged()",
                  "oxide, gates = region(44), region(1) & region(5)",
                  "result.update(oxide=oxide.count(), thick_gates=gates.interacting(oxide).count(), off_grid=[])",
                  "for index in ly.layer_indexes():",
                  "    found = top.begin_shapes_rec(index)",
                  "    while not found.at_end():",
                  "        shape = found.shape()",
                  "        if not shape.is_text():",
                  "            corners = [(point.x, point.y) for point in shape.polygon.transformed(found.trans()).each_point_hull()]",
                  "            result['off_grid'] += [[str(ly.get_info(index)), x, y] for x, y in corners if x % 5 or y % 5][:1]",
                  "        found.next()")
    return dict(found, sizes=str(sizes))


def test_drawn_lines_lie_on_the_track_grid(drawn):
    boxes, labels = drawn["metal3"], drawn["metal3_labels"]
    lines = {}
    for net, y in labels.items():
        under = [box for box in boxes if box[1] <= y <= box[3] and box[2] - box[0] > 5]
        assert len(under) == 1, f"label {net} at {y:.3f} um is not on one metal3 line"
        lines[net] = (under[0][1] + under[0][3]) / 2
    assert {"VSS", "VDD", "OUTA", "IRESET"} <= set(lines), sorted(lines)
    track = {net: round((y - lines["VSS"]) / 0.45) for net, y in lines.items()}
    for net, y in lines.items():
        assert abs(y - lines["VSS"] - 0.45 * track[net]) < 1e-6, f"{net} at {y:.3f} um is off the 0.45 um grid from VSS"
    assert len(set(track.values())) == len(track), f"two lines on one track: {track}"
    near = [net for net in track if net != "OUTA" and abs(track[net] - track["OUTA"]) <= 2]
    assert not near, f"{near} within two tracks of OUTA"
    between = [net for net in track if min(track["IRESET"], track["OUTA"]) < track[net] < max(track["IRESET"], track["OUTA"])]
    assert between, "no line between IRESET and OUTA"


def test_metal4_is_free_metal5_holds_only_pulse_and_every_port_is_labelled(drawn):
    assert drawn["metal4"] == 0, "metal4 is drawn; it stays free over IN and Cf for the shield"
    assert drawn["metal5"] == 1 and drawn["pulse"] == ["PULSE"], drawn
    ports = re.search(r'^ports = "([^"]+)"', (ROOT / "signoff/pixel_fe.toml").read_text(), re.M).group(1).split()
    assert sorted(ports) == drawn["labels"], f"ports {sorted(ports)} against labels {drawn['labels']}"


def test_thick_oxide_is_one_region_over_the_thick_devices_alone(drawn):
    from cochargesizer import kit, netlist as render

    devices = render.read_sizes(drawn["sizes"])["device"].values()
    thick = sum(int(device.get("repeats", 1)) for device in devices if kit.TYPES[device["type"]][0].startswith("sg13_hv_"))
    assert thick and drawn["oxide"] == 1, drawn["oxide"]
    assert drawn["thick_gates"] == thick, f"{drawn['thick_gates']} gates under ThickGateOx, {thick} thick devices"


def test_every_shape_lies_on_the_grid(drawn):
    # odd multiples of 5 nm in the study's sizes put centred shapes on 2.5 nm
    assert not drawn["off_grid"], f"corners off the 5 nm grid (layer, x and y in nm): {drawn['off_grid'][:5]}"


def test_every_device_type_has_a_pcell(tmp_path):
    from cochargesizer import kit

    assert probe(tmp_path, "result = sorted(layout.PCELLS)") == sorted(kit.TYPES)


def test_layout_draws_without_a_locale(netlist, tmp_path):
    # CI runs with an empty environment, where KLayout's python reads files as ASCII, and the kit's
    # extraction rules that the Cf check reads hold UTF-8 bytes
    plain = {key: None for key in os.environ if key.startswith(("LANG", "LC_"))}
    done = draw(ROOT / "blocks/pixel_fe/sizes.toml", netlist, tmp_path / "fe.gds", **plain)
    assert done.returncode == 0, done.stdout + done.stderr
