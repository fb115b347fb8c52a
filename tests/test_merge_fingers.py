"""Fingers of a flat extraction merged as m copies of the drawn finger."""

import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    """{name: (nets, {parameter: value})} of every MOS call."""
    found = {}
    for line in text.splitlines():
        if "sg13_lv_" in line:
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def microns(value):
    return float(re.sub("[pu]$", "", value))


def test_known_answer_with_a_swapped_finger():
    text, fingers, groups = merge_fingers.merge(CASE.read_text())
    assert (fingers, groups) == (7, 4)
    merged = devices(text)
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]

    nets, parameters = merged["X0"]
    assert nets == ["out", "in", "vss", "vss"]
    assert parameters["m"] == "3"
    assert (parameters["w"], parameters["l"]) == ("5u", "0.13u")
    assert microns(parameters["ad"]) == pytest.approx(1.2)
    assert microns(parameters["as"]) == pytest.approx(1.85)
    assert microns(parameters["pd"]) == pytest.approx(21.44 / 3, rel=1e-5)
    assert microns(parameters["ps"]) == pytest.approx(29.54 / 3, rel=1e-5)
    assert "ng" not in parameters

    assert merged["X5"][1]["m"] == "2"
    assert microns(merged["X5"][1]["as"]) == pytest.approx(2.65)
    assert "m" not in merged["X3"][1] and "m" not in merged["X4"][1]


def test_the_first_finger_sets_the_orientation_in_either_order():
    lines = CASE.read_text().splitlines()
    swapped = "\n".join([*lines[:2], lines[3], lines[2], *lines[4:]])
    merged = devices(merge_fingers.merge(swapped)[0])
    nets, parameters = merged["X1"]
    assert nets == ["vss", "in", "out", "vss"]
    assert microns(parameters["ad"]) == pytest.approx(1.85)
    assert microns(parameters["as"]) == pytest.approx(1.2)


def test_other_lines_pass_unchanged():
    source = CASE.read_text().splitlines()
    text = merge_fingers.merge(CASE.read_text())[0].splitlines()
    kept = [line for line in source if "sg13_lv_" not in line]
    assert [line for line in text if "sg13_lv_" not in line] == kept
    assert "X3 out in mid vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0" in text


def test_a_call_continued_on_a_plus_line_is_merged_too():
    text = CASE.read_text().replace(" w=5u l=0.13u pre_layout=0\nX2", "\n+ w=5u l=0.13u pre_layout=0\nX2", 1)
    assert "\n+ w=5u" in text
    merged = devices(merge_fingers.merge(text)[0])
    assert merged["X0"][1]["m"] == "3"


@pytest.mark.parametrize("old, new", [
    ("X2 out in vss vss", "X2 out mid vss vss"),
    ("X2 out in vss vss", "X2 out in vss vdd"),
    ("X2 out in vss vss", "X2 out in vdd vss"),
    ("w=5u l=0.13u pre_layout=0\nX3", "w=5.5u l=0.13u pre_layout=0\nX3"),
    ("w=5u l=0.13u pre_layout=0\nX3", "w=5u l=0.15u pre_layout=0\nX3"),
])
def test_fingers_that_differ_stay_apart(old, new):
    text = CASE.read_text()
    assert old in text
    merged = devices(merge_fingers.merge(text.replace(old, new, 1))[0])
    assert len(merged) == 5
    assert merged["X0"][1]["m"] == "2"
    assert "m" not in merged["X2"][1]


@pytest.mark.parametrize("old, new, complaint", [
    ("pre_layout=0\nX1", "pre_layout\nX1", "no name=value"),
    ("X2 out in vss vss", "X2 out in vss", "before its model"),
    ("ad=0.76p", "ad=0.76q", "not a number"),
    (" w=10u l=0.13u pre_layout=0\nX6", " l=0.13u pre_layout=0\nX6", "has no w"),
    ("Cw0 in out 1.5e-15", "Cw0 in", "cannot read"),
    ("* fingers", "+ fingers", "nothing to continue"),
    ("Rfloat0 mid 0 1e15", "garbled text at the end", "cannot read"),
    (".ends fingers", "", "no complete .subckt"),
])
def test_garbled_input_fails(old, new, complaint):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(SystemExit, match=complaint):
        merge_fingers.merge(text.replace(old, new, 1))


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        merge_fingers.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(SystemExit, match="no complete .subckt"):
        merge_fingers.main([str(empty), "-o", str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_kit_transistors_fails():
    with pytest.raises(SystemExit, match="no MOS device"):
        merge_fingers.merge(".subckt plain a b\nR1 a b 1k\n.ends plain\n")
