import re

import pytest

from conftest import ROOT
from test_layout import draw

from cochargesizer import area, kit, netlist

DRAWN = re.compile(r"pixel_fe: ([\d.]+) x ([\d.]+) um, ([\d.]+) um2")


def committed():
    return netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")


def resized(change):
    """The committed sizes with every device's w and l passed through change(key, value, least), least being
    the kit's least width of the device's type."""
    table = committed()
    for size in table["device"].values():
        for key in ("w", "l"):
            size[key] = change(key, size[key], kit.TYPES[size["type"]][1])
    return table


def write_sizes(table, path):
    return netlist.write_sizes(table, path, "size set of the area test")


SIZE_SETS = {
    "committed": lambda key, value, least: value,
    "lengths doubled": lambda key, value, least: 2 * value if key == "l" else value,
    "widths halved": lambda key, value, least: max(least, round(value / 2, 3)) if key == "w" else value,
}


# against the drawn layout

@pytest.mark.parametrize("name", SIZE_SETS)
def test_estimate_within_15_percent_of_the_drawn_cell(name, tmp_path):
    table = resized(SIZE_SETS[name])
    sizes = write_sizes(table, tmp_path / "sizes.toml")
    assert netlist.main(["--sizes", str(sizes), "--template", str(ROOT / "blocks/pixel_fe/pixel_fe.spice.in"), "--out", str(tmp_path / "netlists")]) == 0
    done = draw(sizes, tmp_path / "netlists/pixel_fe.spice", tmp_path / "fe.gds")
    assert done.returncode == 0, done.stderr
    drawn = DRAWN.search(done.stdout)
    assert drawn, done.stdout
    width, height, estimate = area.estimate(table)
    assert estimate == pytest.approx(float(drawn[3]), rel=0.15)
    assert width == pytest.approx(float(drawn[1]), rel=0.15)
    assert height == pytest.approx(float(drawn[2]), rel=0.15)


# the widest row sets the width, whichever it is

def test_long_sink_row_sets_the_width():
    table = committed()
    table["device"]["M10"]["l"] = 30.0
    width, _, _ = area.estimate(table)
    pair = area.run_length(table["device"]["Mc"])
    assert width == pytest.approx(area.MARGIN_WIDTH_UM + pair + 3.68 + 3.68 + 30.68 + 2 * area.ROW_GAP_UM)


def test_long_reset_strip_sets_the_width():
    table = committed()
    table["device"]["M6"]["l"] = 30.0
    width, _, _ = area.estimate(table)
    assert width == pytest.approx(area.MARGIN_WIDTH_UM + area.run_length(table["device"]["Mc"]) + 30.74)


def test_tall_diode_under_the_pair_raises_the_input_row():
    # the committed diode already stands taller than the turned level shifter, so every extra um counts
    table = committed()
    base = area.estimate(table)[1]
    assert area.PAIR_STACK_UM + table["device"]["Mf"]["w"] > area.SHIFTER_STACK_UM + area.run_length(table["device"]["M3"])
    table["device"]["Mf"]["w"] += 1.2
    assert area.estimate(table)[1] == pytest.approx(base + 1.2)


def test_widest_input_device_sets_the_row_height():
    table = committed()
    base = area.estimate(table)[1]
    table["device"]["M1"]["w"] = 3.0
    assert area.estimate(table)[1] == pytest.approx(base + 3.0 - 1.0)
    table["device"]["M1c"]["w"] = 0.3
    assert area.estimate(table)[1] == pytest.approx(base + 3.0 - 1.0)


# inputs that must fail

def test_missing_sizes_fail(tmp_path, capsys):
    assert area.main(["--sizes", str(tmp_path / "none.toml")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_sizes_fail(tmp_path, capsys):
    (tmp_path / "sizes.toml").write_text("[device.M1\ntype = nmos\n")
    assert area.main(["--sizes", str(tmp_path / "sizes.toml")]) == 1
    assert "error" in capsys.readouterr().err


def test_width_just_below_the_kit_minimum_fails(tmp_path, capsys):
    table = committed()
    table["device"]["M5"]["w"] = 0.149
    assert area.main(["--sizes", str(write_sizes(table, tmp_path / "sizes.toml"))]) == 1
    assert "below the kit's 0.15 um" in capsys.readouterr().err


@pytest.mark.parametrize("name, length, least", [("M1", 0.129, "0.13"), ("Mc", 0.449, "0.45")])
def test_length_just_below_the_kit_minimum_fails(tmp_path, capsys, name, length, least):
    table = committed()
    table["device"][name]["l"] = length
    assert area.main(["--sizes", str(write_sizes(table, tmp_path / "sizes.toml"))]) == 1
    assert f"below the kit's {least} um" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["M7", "Mf", "M0"])
def test_device_missing_from_the_rows_fails(name):
    table = committed()
    del table["device"][name]
    with pytest.raises(area.AreaError, match=name):
        area.estimate(table)


def test_main_prints_the_committed_area(capsys):
    assert area.main(["--sizes", str(ROOT / "blocks/pixel_fe/sizes.toml")]) == 0
    assert re.search(r"(?m)^area_um2 = [\d.]+$", capsys.readouterr().out)


def test_each_repeat_adds_its_shared_diffusion():
    table = committed()
    single = dict(table["device"]["M8"], repeats=1)
    assert area.run_length(table["device"]["M8"]) == pytest.approx(area.run_length(single) + area.SHARED_PAD_UM)
