#!/usr/bin/env python3
"""Plot the output spectrum of a tone run from an ngspice wrdata file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wimpel import read_wrdata  # noqa: E402
from wimpel.spectrum import RATE, SAMPLES, ideal_tone, measure_tone  # noqa: E402

FLOOR_DBC = -100.0


def plot(spectrum, path, title=""):
    ghz = spectrum.frequency / 1e9
    level = np.maximum(spectrum.dbc, FLOOR_DBC)

    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    axes.vlines(ghz[1:], FLOOR_DBC, level[1:], color="tab:blue", linewidth=1.2)

    # labels
    tone = spectrum.tone_bin
    image = spectrum.image_bin
    axes.annotate(f"fundamental\n{ghz[tone]:.3f} GHz", (ghz[tone], 0.0), xytext=(0, 6),
                  textcoords="offset points", ha="center", fontsize=7)
    axes.plot(ghz[image], level[image], "o", color="tab:red", markersize=4)
    right = image > 0.7 * (len(ghz) - 1)
    axes.annotate(f"image {spectrum.image_dbc:.1f} dBc", (ghz[image], level[image]),
                  xytext=(-4 if right else 4, 20), textcoords="offset points", ha="right" if right else "left", fontsize=7, color="tab:red",
                  bbox={"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none"},
                  arrowprops={"arrowstyle": "-", "color": "tab:red", "linewidth": 0.6})
    spur = spectrum.spur_bin
    if spur != image:
        axes.plot(ghz[spur], level[spur], "v", color="tab:orange", markersize=4)
    axes.axhline(-spectrum.sfdr_dbc, color="tab:orange", linewidth=0.8, linestyle="--")

    axes.set_xlim(0, spectrum.rate / 2e9)
    axes.set_ylim(FLOOR_DBC, 15)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBc")
    heading = f"SFDR {spectrum.sfdr_dbc:.1f} dBc"
    axes.set_title(f"{title}, {heading}" if title else heading, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", nargs="?", help="wrdata file (pairs layout unless --singlescale)")
    parser.add_argument("--plus", default="v(out_p)", help="vector of the positive output")
    parser.add_argument("--minus", default="v(out_n)", help="vector of the negative output, or none")
    parser.add_argument("--vectors", help="all vector names in the file, space separated, if more than these")
    parser.add_argument("--singlescale", action="store_true")
    parser.add_argument("--t0", type=float, default=0.0, help="start of the record in seconds")
    parser.add_argument("--bin", type=int, default=57, help="tone bin of the 128-sample record")
    parser.add_argument("--ideal", action="store_true", help="plot the ideal 7-bit tone instead")
    parser.add_argument("--title", default="")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    if args.ideal:
        spectrum = ideal_tone(args.bin)
    else:
        if not args.wrdata:
            parser.error("a wrdata file is needed unless --ideal is given")
        names = [args.plus] if args.minus == "none" else [args.plus, args.minus]
        if args.vectors:
            names = args.vectors.split()
        record = read_wrdata(args.wrdata, names, singlescale=args.singlescale)
        value = record[args.plus] if args.minus == "none" else record[args.plus] - record[args.minus]
        spectrum = measure_tone(record.time, value, args.t0, args.bin, SAMPLES, RATE)
    plot(spectrum, args.output, args.title)


if __name__ == "__main__":
    main()
