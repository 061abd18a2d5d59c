import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("layout_figures", ROOT / "study/layout_figures.py")
layout_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_figures)


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,layout\n" for row, where, value in rows))
    return path


def test_moves_past_the_limit_are_listed_largest_first(tmp_path):
    old = layout_figures.read(write(tmp_path / "old.csv", [("a", "tt", 100), ("b", "tt", 100), ("c", "tt", 100)]))
    new = layout_figures.read(write(tmp_path / "new.csv", [("a", "tt", 106), ("b", "tt", 80), ("c", "tt", 104.9)]))
    assert layout_figures.moved(old, new) == [("b", "tt"), ("a", "tt")]
    assert layout_figures.moved(new, old) == [("b", "tt"), ("a", "tt")]


def test_change_from_zero_is_infinite_and_none_is_zero():
    assert layout_figures.change_pct(0.0, 1.0) == float("inf")
    assert layout_figures.change_pct(2.0, 2.0) == 0.0
    assert layout_figures.change_pct(-2.0, -1.0) == pytest.approx(50.0)


def test_garbled_values_fail(cases):
    with pytest.raises(SystemExit, match="not a number"):
        layout_figures.read(cases / "layout_figures_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_figures.read(tmp_path / "absent.csv")


def test_table_puts_both_layouts_side_by_side(tmp_path):
    old = layout_figures.read(write(tmp_path / "old.csv", [("gain", "tt", 1.37)]))
    new = layout_figures.read(write(tmp_path / "new.csv", [("gain", "tt", 1.40), ("gain", "ss_cold", 1.5)]))
    text = layout_figures.table(old, new)
    assert "     - 1.37\n     - 1.4\n     - +2.2 %" in text
    assert "   * - gain\n     - ss_cold\n     - \n     - 1.5\n     - \n" in text


def test_table_names_both_columns_and_its_command(tmp_path):
    old = write(tmp_path / "old.csv", [("gain", "tt", 1.37)])
    new = write(tmp_path / "new.csv", [("gain", "tt", 1.40)])
    out = tmp_path / "table.rst"
    assert layout_figures.main([str(old), str(new), "--labels", "series repeats", "track grid", "--out", str(out)]) == 0
    text = out.read_text()
    assert "     - series repeats\n     - track grid\n     - change" in text
    assert f'{old} {new} --labels "series repeats" "track grid" --out {out}' in text
