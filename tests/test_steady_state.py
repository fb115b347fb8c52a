"""Start checks of the decks that run from the power-down operating point."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dacbench  # noqa: E402
import steady_state  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.32


def probes(q, qn, rail_a=0.05, rail_b=0.04):
    return {"latch_q_v": q, "latch_qn_v": qn, "rail_a_v": rail_a, "rail_b_v": rail_b}


def test_a_real_fallback_log_stops_the_bench():
    # written by ngspice 45 for tests/cases/op_fallback.sp
    text = (CASES / "op_fallback.log").read_text()
    with pytest.raises(dacbench.BenchError):
        steady_state.check_start(text, "op_fallback")


def test_a_converged_operating_point_passes():
    text = (CASES / "op_fallback.log").read_text().replace("Note: Transient op started\n", "")
    steady_state.check_start(text, "converged")


def test_a_resolved_latch_passes_either_way_round():
    assert steady_state.window_state(probes(1.32, 0.0), VDD)["latch_q_v"] == pytest.approx(1.32)
    assert steady_state.window_state(probes(0.01, 1.25), VDD)["latch_qn_v"] == pytest.approx(1.25)


def test_the_higher_rail_is_reported():
    assert steady_state.window_state(probes(1.32, 0, 0.05, 0.7), VDD)["retimer_rail_v"] == pytest.approx(0.7)
    assert steady_state.window_state(probes(1.32, 0, 0.7, 0.05), VDD)["retimer_rail_v"] == pytest.approx(0.7)


@pytest.mark.parametrize("q, qn", [(0.72, 0.72), (1.32, 0.2), (0.2, 1.32), (1.1, 0.0), (0.0, 0.0), (1.32, 1.32)])
def test_a_latch_off_its_rails_stops_the_bench(q, qn):
    with pytest.raises(dacbench.BenchError):
        steady_state.window_state(probes(q, qn), VDD)


def test_a_missing_probe_stops_the_bench():
    found = probes(1.32, 0.0)
    del found["rail_b_v"]
    with pytest.raises(dacbench.BenchError):
        steady_state.window_state(found, VDD)


def test_probe_lines_read_each_node_at_the_window_start():
    lines = steady_state.measure_lines(2e-7)
    assert "meas tran latch_qn_v find v(xdut.xcmp.hold_n) at=2e-07" in lines
    assert all(line.endswith("at=2e-07") for line in lines) and len(lines) == 4
    assert "v(xdut.xretb.vddr)" in steady_state.save_line()


def test_gate_lines_without_ic_keep_the_drive():
    with_ic = dacbench.static_gate_lines("a", 127, 1.2).split("\n")
    without = dacbench.static_gate_lines("a", 127, 1.2, ic=False).split("\n")
    assert not any(line.startswith(".ic") for line in without)
    assert without == [line for line in with_ic if not line.startswith(".ic")]
