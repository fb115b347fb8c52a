"""Checks for a deck that starts from the circuit's own power-down operating point."""

import dacbench as bench

# what ngspice 45 writes when the operating point fails and it falls back to a transient one
FALLBACK = "Transient op started"
PROBES = {
    "latch_q_v": "xdut.xcmp.q",
    "latch_qn_v": "xdut.xcmp.hold_n",
    "rail_a_v": "xdut.xreta.vddr",
    "rail_b_v": "xdut.xretb.vddr",
}
# each latch node within this share of the supply of its rail
RAIL_SHARE = 0.1


def save_line():
    return ".save " + " ".join(f"v({node})" for node in PROBES.values())


def measure_lines(at):
    """Control lines that print every probe at time at, after the run."""
    return [f"meas tran {name} find v({node}) at={at:.6g}" for name, node in PROBES.items()]


def check_start(text, name):
    if FALLBACK in text:
        raise bench.BenchError(f"{name}: the operating point failed and ngspice started a transient one")


def window_state(found, vdd):
    """The latch nodes and the higher retimer rail at the window start. An unresolved latch stops the bench.

    The StrongARM's set-reset latch holds both nodes near 0.72 V in the
    power-down operating point, and a latch still there draws far more than
    the power-down current, so the window must not start before it has fallen
    to one side.
    """
    q, qn, rail_a, rail_b = bench.need(found, *PROBES)
    low, high = sorted((q, qn))
    if low > RAIL_SHARE * vdd or high < (1 - RAIL_SHARE) * vdd:
        raise bench.BenchError(f"the comparator latch has not resolved at the window start (q {q:.3f} V, "
                               f"hold_n {qn:.3f} V at {vdd:g} V)")
    return {"latch_q_v": q, "latch_qn_v": qn, "retimer_rail_v": max(rail_a, rail_b)}
