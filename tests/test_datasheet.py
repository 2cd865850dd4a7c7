"""Datasheet table from signoff's values.csv"""

import os

import pytest

from putsinc import datasheet

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VALUES = os.path.join(ROOT, "tests", "cases", "signoff_values.csv")


def write_config(folder, text):
    path = folder / "rows.toml"
    path.write_text(text)
    return str(path)


ROWS = """
[[spec]]
name = "alias_suppression"
figure = "alias.suppression_db"
min = 30
unit = "dB"

[[spec]]
name = "image_rejection"
figure = "imagetrim.irr_db"
min = 35
unit = "dB"
samples = 3
"""


def test_table_holds_each_corner_and_the_seed_range(tmp_path):
    out = tmp_path / "figures.rst"
    status = datasheet.main(["--config", write_config(tmp_path, ROWS), "--values", VALUES,
                             "--run", "a test run", "--out", str(out)])
    text = out.read_text()
    print(text)
    assert status == 0
    assert "at least 30 dB" in text
    assert "extracted core, opamp and gm, other blocks schematic" in text
    assert "(3 seeds)" in text
    assert "no figure" not in text


def test_seed_range_is_ordered():
    values = {("image_rejection", "tt"): [("1", 61.0), ("2", 55.5), ("3", 70.2)]}
    row = {"name": "image_rejection", "figure": "imagetrim.irr_db"}
    assert datasheet.cell_text(row, "tt", values, []) == "55.50 to 70.20 (3 seeds)"
    values[("image_rejection", "tt")].reverse()
    assert datasheet.cell_text(row, "tt", values, []) == "55.50 to 70.20 (3 seeds)"


def test_row_without_figure_is_named_and_fails(tmp_path):
    rows = ROWS + '\n[[spec]]\nname = "absent"\nfigure = "model.gain_error_db"\nmax = 0.5\n'
    out = tmp_path / "figures.rst"
    status = datasheet.main(["--config", write_config(tmp_path, rows), "--values", VALUES,
                             "--run", "a test run", "--out", str(out)])
    assert status == 1
    assert out.read_text().count("no figure") == 3


def test_row_outside_its_corners_is_not_judged():
    row = {"name": "power", "figure": "sampler.power_mw", "corners": ["tt"]}
    assert datasheet.cell_text(row, "slow", {}, []) == "not judged"


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\r\nalias_suppression,tt,thirty,dB,schematic\r\n")
    with pytest.raises(ValueError):
        datasheet.read_values([str(garbled)])


def test_limit_words():
    assert datasheet.limit_text({"min": 13, "max": 15, "unit": "dB"}) == "13 to 15 dB"
    assert datasheet.limit_text({"max": -45, "unit": "dBc"}) == "at most -45 dBc"
    assert datasheet.limit_text({"min": 45, "unit": "dB", "stretch": True}) == "at least 45 dB, stretch"
    assert datasheet.limit_text({"unit": "dB"}) == "printed"


def test_netlist_names_what_a_bench_leaves_out():
    assert datasheet.level_text("cmfb_loop.pm_deg") == (
        "extracted opamp and gm, other blocks schematic; no core, so the trim slices' current into "
        "vgnd, which lowers the margin in the sampler, is not in the loop")
    assert datasheet.level_text("integrator_loop.pm_deg") == "extracted core, opamp and gm, other blocks schematic"


def test_logic_rows_have_no_corner():
    row = {"name": "logic_bench", "figure": "logic.failures", "corners": ["tt"]}
    values = {("logic_bench", "tt"): [("", 0.0)]}
    assert datasheet.cell_text(row, "tt", values, []) == "0"
    assert datasheet.cell_text(row, "fast", values, []) == "no corner applies"


def test_condition_of_a_row_is_kept(tmp_path):
    values_path = tmp_path / "values.csv"
    values_path.write_text("row,where,value,unit,netlist\r\ndynamic_range,tt temp=85,72.2,dB,schematic\r\n"
                           "dynamic_range,slow temp=85,72.8,dB,schematic\r\n")
    values = datasheet.read_values([str(values_path)])
    row = {"name": "dynamic_range", "figure": "noise.dr_db", "corners": ["tt", "slow"]}
    assert datasheet.cell_text(row, "tt", values, []) == "72.20 at temp=85"
    assert datasheet.cell_text(row, "fast", values, []) == "not judged"


def test_unknown_condition_fails(tmp_path):
    values_path = tmp_path / "values.csv"
    values_path.write_text("row,where,value,unit,netlist\r\ndynamic_range,tt hot,72.2,dB,schematic\r\n")
    with pytest.raises(ValueError):
        datasheet.read_values([str(values_path)])
