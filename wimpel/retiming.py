"""Timing of the retimed sub-DACs: code change after switch-off, step residue and data window."""

import numpy as np

from .waveform import WaveformError, crossings


def code_after_off(time, gate, level, switch_gates, rail):
    """Least time from the multiplexer gate falling through level to a switch gate falling through mid-rail.

    A switch gate falling through mid-rail is where its cell starts to take
    the current, so it marks the code change; the rising gate of the pair
    follows it. A change while the multiplexer switch is on (gate above
    level) counts as negative, from the change to the next switch-off.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    offs = crossings(time, gate, level, "fall")
    if not len(offs):
        raise WaveformError("the multiplexer gate never falls through its level")
    changes = np.concatenate([crossings(time, wave, rail / 2, "fall") for wave in switch_gates])
    changes = changes[changes > offs[0]]
    if not len(changes):
        raise WaveformError("no switch gate fell through mid-rail after the first switch-off")
    gaps = []
    for change in changes:
        if np.interp(change, time, gate) > level:
            later = offs[offs > change]
            if not len(later):
                continue
            gaps.append(change - later[0])
        else:
            gaps.append(change - offs[offs <= change].max())
    if not gaps:
        raise WaveformError("no code change between two switch-offs")
    return float(min(gaps))


def step_residues(levels, codes):
    """Signed residue of each step that has a held code on either side.

    levels[m] is the sub-DAC's output on the dummy when its switch turns on
    for cycle m, codes[m] the code it then holds; a level that was not
    measured is nan. A step at m needs codes[m - 2] == codes[m - 1] and
    codes[m + 1] == codes[m], so that m - 1 and m + 1 give the settled levels
    before and after it. The residue is (after - levels[m]) / (after - before):
    positive while the step is short of its final level, negative past it.
    Returns a dict keyed by (m, "rise" or "fall").
    """
    levels = np.asarray(levels, dtype=float)
    codes = list(codes)
    if len(levels) != len(codes):
        raise WaveformError(f"{len(levels)} levels for {len(codes)} codes")
    found = {}
    for m in range(2, len(codes) - 1):
        if codes[m] == codes[m - 1] or codes[m - 2] != codes[m - 1] or codes[m + 1] != codes[m]:
            continue
        before, now, after = levels[m - 1:m + 2]
        if not np.all(np.isfinite([before, now, after])):
            raise WaveformError(f"the step at cycle {m} lacks a level")
        if after == before:
            raise WaveformError(f"the step at cycle {m} has no height")
        direction = "rise" if codes[m] > codes[m - 1] else "fall"
        found[(m, direction)] = float((after - now) / (after - before))
    if not found:
        raise WaveformError("no step with a held code on either side")
    return found


def residue_figures(residues_a, residues_b):
    """Worst residue magnitude of either sub-DAC, and the largest difference of A and B in one direction.

    Only directions stepped by both sub-DACs are compared; there must be one.
    """
    if not residues_a or not residues_b:
        raise WaveformError("a sub-DAC has no step residue")
    worst = max(abs(value) for value in [*residues_a.values(), *residues_b.values()])
    differences = []
    for direction in ("rise", "fall"):
        side_a = [value for (_, kind), value in residues_a.items() if kind == direction]
        side_b = [value for (_, kind), value in residues_b.items() if kind == direction]
        if side_a and side_b:
            differences.append(abs(np.mean(side_a) - np.mean(side_b)))
    if not differences:
        raise WaveformError("the two sub-DACs share no step direction")
    return float(worst), float(max(differences))


def data_margin(starts, ends, changes, edge):
    """Least time the data is stable before a capture starts or after it ends.

    starts[k] and ends[k] bound one capture (from the master starting to shut
    to its being shut). A data change at t lasts until t + edge. The margin
    before is from the end of the last change to the start, the margin after
    from the end to the next change; a change inside a capture gives a
    negative margin.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    if len(starts) != len(ends) or not len(starts):
        raise WaveformError(f"{len(starts)} capture starts for {len(ends)} ends")
    if np.any(ends < starts):
        raise WaveformError("a capture ends before it starts")
    margins = []
    for start, end in zip(starts, ends):
        before = changes[changes < start]
        after = changes[changes >= start]
        if not len(before) or not len(after):
            continue
        margins.append(min(start - (before.max() + edge), after.min() - end))
    if not margins:
        raise WaveformError("no capture has data changes on both sides")
    return float(min(margins))


def overlaps(time, incoming, outgoing, level, after=0.0):
    """Time from each rise of the incoming gate through level to the next fall of the outgoing gate.

    Rises before after are left out. Both switches conduct for this time
    at a crossover, so the output carries the mean of both sub-DACs.
    """
    time = np.asarray(time, dtype=float)
    rises = crossings(time, np.asarray(incoming, dtype=float), level, "rise")
    falls = crossings(time, np.asarray(outgoing, dtype=float), level, "fall")
    found = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later):
            found.append(later[0] - rise)
    if not found:
        raise WaveformError("no rise of the incoming gate is followed by a fall of the outgoing one")
    return np.array(found)
