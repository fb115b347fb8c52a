"""Coherent full-scale tone on the whole circuit, with a fixed trim code."""

import numpy as np

import dacbench as bench
from wimpel.spectrum import SAMPLES, ideal_tone, measure_tone, split_codes, tone_codes
from wimpel.waveform import crossings, read_wrdata

LEAD_CYCLES = 6


def gate_edges(time, gate, level=None):
    """Rising and falling times of one multiplexer gate, through level or the middle of its swing."""
    if level is None:
        settled = gate[time > time[-1] / 2]
        level = (settled.max() + settled.min()) / 2
    return crossings(time, gate, level, "rise"), crossings(time, gate, level, "fall")


def interval_means(time, value, starts, ends, start, stop):
    """Mean of value over the middle fifth of each interval from a start to the next end, for starts within (start, stop)."""
    chosen = starts[(starts > start) & (starts < stop)]
    if not len(chosen):
        raise bench.BenchError("no interval starts inside the window")
    levels = []
    for begin in chosen:
        later = ends[ends > begin]
        if not len(later):
            raise bench.BenchError("an interval has no end inside the record")
        grid = begin + np.linspace(0.4, 0.6, 21) * (later.min() - begin)
        levels.append(np.interp(grid, time, value).mean())
    return float(np.mean(levels))


# reltol 1e-3 runs 3.5 times faster and moved SFDR by 0.1 dB and the image null by half a code
OPTIONS = ".option reltol=1e-3"


def run(corner, name, tone_bin, trim_code):
    """Tone on the whole circuit at a fixed trim code: its figures, and the spectrum itself."""
    codes = tone_codes(tone_bin)
    codes_a, codes_b = split_codes(codes)
    cycles = LEAD_CYCLES + SAMPLES // 2 + 2
    repeat = lambda sequence: np.resize(sequence, cycles)
    # the sequence starts LEAD_CYCLES early, so the record sees a periodic, settled tone
    shift = (-LEAD_CYCLES) % (SAMPLES // 2)
    stop = cycles * bench.PERIOD
    preset = bench.gate_preset(corner, trim_code)

    def deck(gates):
        body = "\n".join([
            bench.whole_circuit(corner, bench.gate_lines("a", bench.launch_times("a", cycles), repeat(np.roll(codes_a, -shift)), corner.vdd),
                                bench.gate_lines("b", bench.launch_times("b", cycles), repeat(np.roll(codes_b, -shift)), corner.vdd),
                                trim_code, preset=preset.shifted(gates).ic),
            ".save v(out_p) v(out_n) v(xdut.xmux.ga) v(xdut.xmux.gb) v(xdut.xmux.vb) i(vdd)",
            OPTIONS,
            f".tran 5p {stop:.6g} 0 10p",
            ".control", "run",
            f"meas tran idd_avg avg i(vdd) from={LEAD_CYCLES * bench.PERIOD:.6g} to={stop - 2 * bench.PERIOD:.6g}",
            "let vout = v(out_p) - v(out_n)",
            "set wr_vecnames",
            f"wrdata {name}.txt vout {' '.join(bench.GATES)}",
            ".endc",
        ])
        (idd,) = bench.need(bench.values(bench.ngspice(corner, name, body)), "idd_avg")
        record = read_wrdata(corner.folder / f"{name}.txt", vectors=4)
        arrive_a, _ = gate_edges(record.time, record.values[1])
        # the record opens where A takes the output with the sequence's first sample
        start = arrive_a[(arrive_a > LEAD_CYCLES * bench.PERIOD - 0.3 * bench.PERIOD)][0]
        if start + SAMPLES / 2 * bench.PERIOD > record.time[-1]:
            raise bench.BenchError("the run is shorter than the record")
        return (idd, record, start), bench.record_offsets(name, record, start, SAMPLES // 2)

    (idd, record, start), _ = bench.own_gates(name, deck)
    time = record.time
    spectrum = measure_tone(time, record.values[0], start, tone_bin)
    (corner.folder / f"{name}.t0").write_text(f"{start:.12g}\n")
    figures = {
        "sfdr_dbc": spectrum.sfdr_dbc,
        "image_dbc": spectrum.image_dbc,
        "spur_bin": spectrum.spur_bin,
        "sfdr_ideal_dbc": ideal_tone(tone_bin).sfdr_dbc,
        "power_mw": -idd * corner.vdd * 1e3,
        "trim_code": trim_code,
    }
    return figures, spectrum
