"""Worst saturation margin of the unit current sources."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dacbench  # noqa: E402
import headroom  # noqa: E402

COUNT = 2 * dacbench.CELLS


def readings(margin=0.02, vds=0.22, worst=None):
    """Every source at margin and vds in both windows, with worst = (index, label, margin, vds) set apart."""
    found = {}
    for label in ("high", "low"):
        for index in range(COUNT):
            found[f"margin{index}_{label}"] = margin
            found[f"vds{index}_{label}"] = vds
    if worst:
        index, label, low_margin, low_vds = worst
        found[f"margin{index}_{label}"] = low_margin
        found[f"vds{index}_{label}"] = low_vds
    return found


def test_every_source_of_both_sub_dacs_is_read():
    devices = headroom.sources()
    assert len(devices) == COUNT
    assert devices[4] == "n.xdut.xsuba.x4.xms.nsg13_lv_pmos"
    assert devices[dacbench.CELLS] == "n.xdut.xsubb.x0.xms.nsg13_lv_pmos"
    assert "@n.xdut.xsubb.x10.xms.nsg13_lv_pmos[vdss]" in headroom.save_lines()


def test_margin_is_vds_less_vdss_over_the_window():
    lines = headroom.measure_lines({"high": "from=3e-09 to=8e-09"})
    assert "let margin4 = @n.xdut.xsuba.x4.xms.nsg13_lv_pmos[vds] - @n.xdut.xsuba.x4.xms.nsg13_lv_pmos[vdss]" in lines
    assert "meas tran margin4_high avg margin4 from=3e-09 to=8e-09" in lines


@pytest.mark.parametrize("index, label", [(0, "high"), (COUNT - 1, "low"), (15, "high")])
def test_the_worst_source_and_window_is_picked(index, label):
    margin, vds = headroom.worst_margin(readings(worst=(index, label, -0.013, 0.197)), ["high", "low"])
    assert margin == pytest.approx(-0.013)
    assert vds == pytest.approx(0.197)


def test_a_uniform_margin_comes_back_as_it_is():
    assert headroom.worst_margin(readings(0.011, 0.224), ["low", "high"]) == pytest.approx((0.011, 0.224))


def test_a_missing_reading_stops_the_bench():
    found = readings()
    del found["margin7_low"]
    with pytest.raises(dacbench.BenchError):
        headroom.worst_margin(found, ["high", "low"])


def test_a_source_without_drain_voltage_stops_the_bench():
    with pytest.raises(dacbench.BenchError):
        headroom.worst_margin(readings(worst=(3, "low", 0.01, 0.0)), ["high", "low"])


def test_no_window_stops_the_bench():
    with pytest.raises(dacbench.BenchError):
        headroom.worst_margin(readings(), [])
