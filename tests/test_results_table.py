"""README results table: worst figure of a corner and the row's status."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("results_table", Path(__file__).parents[1] / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return results_table.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_either_order(tmp_path, order):
    found = values(tmp_path, ["gain,typ sample 1,0.2,%,schematic", "gain,typ sample 2,0.6,%,schematic"][::order])
    text, _ = results_table.cell({"max": 0.41}, found["gain"])
    assert text == "0.6 (2 samples, worst sample 2)"
    assert results_table.status({"max": 0.41}, found["gain"]) == "missed"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_either_order(tmp_path, order):
    found = values(tmp_path, ["sfdr,slow,40.2,dBc,schematic", "sfdr,slow,48.5,dBc,schematic"][::order])
    text, _ = results_table.cell({"min": 40}, found["sfdr"])
    assert text.startswith("40.2 ")
    assert results_table.status({"min": 40}, found["sfdr"]) == "met"


def test_a_range_row_misses_on_either_side():
    row = {"min": 270, "max": 330}
    assert results_table.status(row, [("typ", 331, "layout")]) == "missed"
    assert results_table.status(row, [("typ", 269, "layout")]) == "missed"
    assert results_table.status(row, [("typ", 300, "layout")]) == "met"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable value"):
        values(tmp_path, ["sfdr,typ,nan dBc,dBc,schematic"])


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nsfdr,40\n")
    with pytest.raises(ValueError, match="not a signoff values.csv"):
        results_table.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_least_distance_in_either_order(order):
    entries = [("typ sample 1", 0.2, "schematic"), ("typ sample 2", 0.3, "schematic")][::order]
    assert results_table.margin({"max": 0.41}, entries) == "0.11"
    entries = [("slow", 46.5, "schematic"), ("slow", 40.5, "schematic")][::order]
    assert results_table.margin({"min": 40}, entries) == "0.5"


def test_margin_of_a_range_row_and_of_a_miss():
    row = {"min": 270, "max": 330}
    assert results_table.margin(row, [("typ", 302, "schematic")]) == "28"
    assert results_table.margin(row, [("fast", 315, "schematic")]) == "15"
    assert results_table.margin({"max": 2e-3}, [("slow", 0.015, "schematic")]) == "-0.013"
    assert results_table.margin({"max": 2e-3}, []) == ""


def test_a_model_figure_is_marked_model_and_a_transistor_figure_keeps_its_netlist():
    assert results_table.source({"figure": "model.skew_ps"}, {"schematic"}) == "model"
    assert results_table.source({"figure": "model.gain_mismatch_pct"}, {"schematic"}) == "schematic"
    assert results_table.source({"figure": "sfdr.sfdr_dbc"}, {"layout", "schematic"}) == "layout, schematic"
