"""Saturation margin of the sub-DACs' unit current sources, from the PSP model's own operating point."""

import dacbench as bench


def sources():
    # the PSP instance inside the kit's sg13_lv_pmos subcircuit, XMS of every cell of A and B
    return [f"n.xdut.xsub{side}.x{cell}.xms.nsg13_lv_pmos" for side in "ab" for cell in range(bench.CELLS)]


def save_lines():
    return "\n".join(f".save @{device}[vds] @{device}[vdss]" for device in sources())


def measure_lines(windows):
    """Control lines for the mean Vds and Vds - vdss of every source in each window (label: 'from=.. to=..')."""
    lines = []
    for index, device in enumerate(sources()):
        lines += [f"let drain{index} = @{device}[vds]", f"let margin{index} = @{device}[vds] - @{device}[vdss]"]
    for label, span in windows.items():
        for index in range(len(sources())):
            lines += [f"meas tran vds{index}_{label} avg drain{index} {span}",
                      f"meas tran margin{index}_{label} avg margin{index} {span}"]
    return lines


def worst_margin(found, labels):
    """Least Vds - vdss over every source and window, and the Vds of that source, in volts."""
    worst = None
    for label in labels:
        for index in range(len(sources())):
            margin, vds = bench.need(found, f"margin{index}_{label}", f"vds{index}_{label}")
            if vds <= 0:
                raise bench.BenchError(f"source {index} has no drain voltage in window {label} ({vds:g} V)")
            if worst is None or margin < worst[0]:
                worst = (margin, vds)
    if worst is None:
        raise bench.BenchError("no window to read the current sources in")
    return worst
