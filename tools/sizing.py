#!/usr/bin/env python3
"""Sweep the sg13_lv devices in ngspice and write the sizing tables to doc/sizing.md."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wimpel.waveform import crossings, read_wrdata  # noqa: E402

KIT = "ihp-sg13g2"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = [
    Corner("typ", "tt", 1.20, 27),
    Corner("slow", "ss", 1.08, -20),
    Corner("fast", "ff", 1.32, 85),
]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS = [0.13, 0.5, 1.0]
WIDTH = 2.0
GM_ID = [5, 8, 10, 12, 15, 18, 20]
SWEEP_STOP = 1.45
SWEEP_STEP = 0.005
TRIODE_VDS = 0.05
TRIODE_VGS = [1.0, 1.2, 1.4]
VT_AT_VGS = 0.5
FANOUTS = [1, 2, 4, 8]
STAGES = 5
INVERTERS = {"minimum": (0.15, 0.3), "inv_1": (0.74, 1.12)}
UNIT_CURRENT = 47.2e-6
SAT_PARAMETERS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss"]
TRIODE_PARAMETERS = ["ids", "vth"]
UNIT_MATCH = 0.011
MISMATCH_SIZES = [(2.0, 1.0), (2.0, 3.0)]
MISMATCH_GM_ID = 8
MISMATCH_COUNT = 300
SEED = 11


# kit setup

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("sizing: PDK_ROOT is not set")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    corners = ngspice / "models" / "cornerMOSlv.lib"
    mismatch = ngspice / "models" / "sg13g2_moslv_mismatch.lib"
    for path in (ngspice / ".spiceinit", corners, mismatch):
        if not path.is_file():
            sys.exit(f"sizing: {path} not found")
    return root, ngspice, corners, mismatch


def osdi_lines(root, ngspice):
    """The kit's osdi lines with $PDK_ROOT and $PDK expanded."""
    # $PDK is set to the kit name here, whatever the environment says, because
    # a shell may carry another kit's name in PDK.
    values = {"PDK_ROOT": root, "PDK": KIT}
    lines = []
    for line in (ngspice / ".spiceinit").read_text().splitlines():
        if not re.match(r"\s*osdi\b", line):
            continue
        line = re.sub(r"\$\{?(\w+)\}?", lambda m: values.get(m.group(1), m.group(0)), line)
        if "$" in line:
            sys.exit(f"sizing: cannot expand {line!r}")
        lines.append(line.strip())
    if not lines:
        sys.exit("sizing: no osdi lines in the kit's .spiceinit")
    return lines


def prepare(folder, root, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + osdi_lines(root, ngspice)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def header(corners, section, temp):
    return f".lib {corners} {section}\n.temp {temp}\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        sys.exit(f"sizing: ngspice failed on {deck}, see {folder / (name + '.log')}")


# corner deck

def instance(kind, length):
    return f"{kind[0]}{round(length * 100)}"


def operating(name, kind, parameter):
    return f"@n.x{name}.n{DEVICES[kind]}[{parameter}]"


def corner_deck(corner, corners_lib):
    lines = [
        f"sizing sweep at {corner.name}",
        header(corners_lib, f"mos_{corner.process}", corner.temp),
        f"vdd vdd 0 {corner.vdd}",
        f"vmid mid 0 {corner.vdd / 2}",
        f"vlow low 0 {TRIODE_VDS}",
        f"vlowp lowp 0 {corner.vdd - TRIODE_VDS}",
        "vsweep g 0 0",
        "egate gp vdd g 0 -1",
    ]
    saves = []

    # saturation and triode devices
    for kind, model in DEVICES.items():
        for length in LENGTHS:
            name = instance(kind, length)
            drain, triode = ("mid", "low") if kind == "nmos" else ("mid", "lowp")
            gate, source = ("g", "0") if kind == "nmos" else ("gp", "vdd")
            lines.append(f"x{name} {drain} {gate} {source} {source} {model} w={WIDTH}u l={length}u")
            lines.append(f"xt{name} {triode} {gate} {source} {source} {model} w={WIDTH}u l={length}u")
            saves += [operating(name, kind, p) for p in SAT_PARAMETERS]
            saves += [operating("t" + name, kind, p) for p in TRIODE_PARAMETERS]

    # inverter chains
    lines.append(f"vin in 0 pulse(0 {corner.vdd} 100p 30p 30p 1n 2n)")
    chain_nodes = []
    for label, (wn, wp) in INVERTERS.items():
        lines += [
            f".subckt {label} a y vdd vss size=1",
            f"xn y a vss vss sg13_lv_nmos w={wn}u l=0.13u m={{size}}",
            f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u m={{size}}",
            ".ends",
        ]
        for fanout in FANOUTS:
            previous = "in"
            for stage in range(STAGES):
                node = f"{label}{fanout}_{stage}"
                lines.append(f"x{node} {previous} {node} vdd 0 {label} size={fanout ** stage}")
                previous = node
            chain_nodes += [f"v({label}{fanout}_1)", f"v({label}{fanout}_2)"]

    # The operating-point values must be saved before the sweep, or wrdata
    # writes the last point's value on every row.
    lines += [
        ".control",
        "save " + " ".join(saves + chain_nodes),
        f"dc vsweep 0 {SWEEP_STOP} {SWEEP_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        "tran 0.5p 3n",
        "wrdata chain.txt " + " ".join(chain_nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves, chain_nodes


def mismatch_deck(corners_lib, vgs):
    lines = [
        "sizing mismatch check",
        # set rndseed in .spiceinit does not fix the agauss draws, the option does
        f".option seed={SEED}",
        header(corners_lib, "mos_tt_mismatch", 27),
        "vdd vdd 0 1.2",
        "vmid mid 0 0.6",
        f"vgate gp 0 {1.2 - vgs}",
    ]
    currents, gms = [], []
    for size, (width, length) in enumerate(MISMATCH_SIZES):
        for index in range(MISMATCH_COUNT):
            name = f"m{size}_{index}"
            lines.append(f"x{name} mid gp vdd vdd sg13_lv_pmos w={width}u l={length}u")
            currents.append(operating(name, "pmos", "ids"))
            gms.append(operating(name, "pmos", "gm"))
    saves = currents + gms
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vgate {1.2 - vgs:.6f} {1.2 - vgs + 0.001:.6f} 0.001",
        "set wr_singlescale",
        "wrdata mismatch.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


# analysis

def gm_id_table(sweep, kind, length):
    name = instance(kind, length)
    vgs = sweep.scale
    ids = np.abs(sweep[operating(name, kind, "ids")])
    gm = np.abs(sweep[operating(name, kind, "gm")])
    gds = np.abs(sweep[operating(name, kind, "gds")])
    cgg = sum(np.abs(sweep[operating(name, kind, p)]) for p in ("cgg", "cgsol", "cgdol"))
    vdsat = np.abs(sweep[operating(name, kind, "vdss")])
    valid = ids > 1e-12
    gm_id = np.where(valid, gm / np.where(valid, ids, 1), 0)

    # Keep the branch above the gm/ID peak, where it falls with VGS, so the
    # interpolation has one answer.
    start = int(np.argmax(gm_id))
    stop = start + 1
    while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    branch = slice(start, stop)
    x = gm_id[branch][::-1]

    def at(values, target):
        return float(np.interp(target, x, values[branch][::-1]))

    rows = []
    for target in GM_ID:
        if not x[0] <= target <= x[-1]:
            rows.append(None)
            continue
        rows.append({
            "gm_id": target,
            "vgs": at(vgs, target),
            "vdsat": at(vdsat, target),
            "id_w": at(ids, target) / WIDTH * 1e6,
            "gain": at(gm / gds, target),
            "cgg_w": at(cgg, target) / WIDTH * 1e15,
            "ft": at(gm / (2 * math.pi * cgg), target) / 1e9,
        })
    return rows, float(gm_id[start])


def sweep_value(sweep, vector, vgs):
    index = int(np.argmin(np.abs(sweep.scale - vgs)))
    if abs(sweep.scale[index] - vgs) > SWEEP_STEP / 10:
        raise ValueError(f"VGS {vgs} is not a sweep point")
    return float(sweep[vector][index])


def inverter_delays(chain, label):
    delays = {}
    for fanout in FANOUTS:
        before = chain[f"v({label}{fanout}_1)"]
        after = chain[f"v({label}{fanout}_2)"]
        half = 0.5 * (before.max() + before.min())
        edges = []
        for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
            t_in = crossings(chain.time, before, half, edge_in)
            t_out = crossings(chain.time, after, half, edge_out)
            if not len(t_in) or not len(t_out):
                raise ValueError(f"fanout {fanout}: no {edge_in} edge")
            first = t_in[0]
            edges.append(t_out[t_out > first][0] - first)
        delays[fanout] = 0.5 * sum(edges) * 1e12
    return delays


def mismatch_figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    for kind in DEVICES:
        missing = {"delvto", "factuo", "dw", "dl"} - set(values.get(kind, {}))
        if missing:
            sys.exit(f"sizing: {path.name} lacks {kind} {', '.join(sorted(missing))}")
    return values


def unit_sigma(mismatch, gm_id, width, length):
    """Relative sigma of a unit current from the kit's mismatch terms."""
    area = width * length
    vt = gm_id * mismatch["delvto"] / math.sqrt(area)
    beta = mismatch["factuo"] / math.sqrt(area)
    w = mismatch["dw"] * 1e6 / width
    l = mismatch["dl"] * 1e6 / length
    return math.sqrt(vt**2 + beta**2 + w**2 + l**2)


# report

def current_source_example(typical):
    text = [f"As an example, take a PMOS unit current source of {UNIT_CURRENT * 1e6:.1f} uA at gm/ID = 8 "
            "at the typical corner."]
    for length in (0.5, 1.0):
        row = next(r for r in typical["pmos"][length]["rows"] if r and r["gm_id"] == 8)
        width = UNIT_CURRENT * 1e6 / row["id_w"]
        text.append(f"At L = {length:g} um the current density is {row['id_w']:.2f} uA/um, which gives "
                    f"W = {width:.1f} um, {width * length:.1f} um2 of gate and {row['cgg_w'] * width:.0f} fF "
                    "on the bias line.")
    return " ".join(text)


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join("---" for _ in headings) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_report(path, results, mismatch, monte_carlo, version):
    out = []
    say = out.append
    say("Generated by tools/sizing.py (`make tables`). Edit the script, not this file.")
    say("")
    say("# Device sizing tables")
    say("")
    say("These tables describe the sg13_lv_nmos and sg13_lv_pmos devices of the SG13G2 kit in gm/ID terms "
        "at the three corners of wimpel-dac. We use them to size the current sources, cascodes, multiplexer "
        "switches and clock buffers before the first transistor run. Every figure comes from one run of "
        f"tools/sizing.py with {version} on the kit's cornerMOSlv.lib, one ngspice process per corner.")
    say("")
    say(table(["Corner", "Models", "VDD (V)", "Temperature (C)"],
              [[c.name, f"mos_{c.process}", f"{c.vdd:.2f}", f"{c.temp:g}"] for c in CORNERS]))
    say("")
    say(f"Every device is W = {WIDTH:g} um with one finger, source tied to bulk. The voltages of a PMOS are "
        "given as magnitudes.")
    say("")

    # threshold
    say("## Threshold voltage")
    say("")
    say(f"The threshold is the model's own (the PSP output vth), read at VGS = {VT_AT_VGS} V. It is given "
        f"in the triode region (VDS = {TRIODE_VDS * 1000:g} mV) and in saturation (VDS = VDD/2).")
    say("")
    rows = []
    for kind in DEVICES:
        for length in LENGTHS:
            for label, key in ((f"{TRIODE_VDS * 1000:g} mV", "vt_triode"), ("VDD/2", "vt_sat")):
                rows.append([DEVICES[kind], f"{length:g}", label]
                            + [f"{results[c.name][kind][length][key]:.3f}" for c in CORNERS])
    say(table(["Device", "L (um)", "VDS"] + [f"Vt {c.name} (V)" for c in CORNERS], rows))
    say("")

    # gm/ID
    say("## gm/ID tables")
    say("")
    say(f"VGS is swept from 0 to {SWEEP_STOP} V in {SWEEP_STEP * 1000:g} mV steps at VDS = VDD/2, and "
        "each column is interpolated at the given gm/ID. Cgg includes the gate overlap capacitances, "
        "fT is gm/(2 pi Cgg), and the intrinsic gain is gm/gds. Vdsat is the model's saturation "
        "voltage. A missing row means that the device does not reach that gm/ID at that corner.")
    say("")
    say(current_source_example(results["typ"]))
    for kind in DEVICES:
        for length in LENGTHS:
            say("")
            say(f"### {DEVICES[kind]}, L = {length:g} um")
            say("")
            rows = []
            for corner in CORNERS:
                entry = results[corner.name][kind][length]
                for row in entry["rows"]:
                    if row is None:
                        continue
                    rows.append([corner.name, f"{row['gm_id']:g}", f"{row['vgs']:.3f}", f"{row['vdsat']:.3f}",
                                 f"{row['id_w']:.3g}", f"{row['gain']:.1f}", f"{row['cgg_w']:.2f}",
                                 f"{row['ft']:.3g}"])
            say(table(["Corner", "gm/ID (1/V)", "VGS (V)", "Vdsat (V)", "ID/W (uA/um)", "gm/gds",
                       "Cgg/W (fF/um)", "fT (GHz)"], rows))
            peaks = ", ".join(f"{results[c.name][kind][length]['peak']:.1f} at {c.name}" for c in CORNERS)
            say("")
            say(f"Highest gm/ID in the sweep: {peaks}.")

    # triode
    say("")
    say("## Triode on-resistance")
    say("")
    say(f"An sg13_lv_nmos of L = 0.13 um at VDS = {TRIODE_VDS * 1000:g} mV with source and bulk at ground. "
        "The figure is the on-resistance times the width, so a 10 um switch has a tenth of it. Gate "
        "voltages above VDD are included because the multiplexer gates are level shifted.")
    say("")
    rows = []
    for vgs in TRIODE_VGS:
        rows.append([f"{vgs:.1f}"] + [f"{results[c.name]['ron'][vgs]:.0f}" for c in CORNERS])
    say(table(["VGS (V)"] + [f"Ron*W {c.name} (ohm um)" for c in CORNERS], rows))
    say("")

    # inverters
    say("## Inverter delay against fanout")
    say("")
    (min_n, min_p), (cell_n, cell_p) = INVERTERS["minimum"], INVERTERS["inv_1"]
    say(f"The minimum inverter has Wn = {min_n} um and Wp = {min_p} um, the inv_1 inverter the sizes of the "
        f"kit's sg13g2_inv_1 cell (Wn = {cell_n} um, Wp = {cell_p} um), all at L = 0.13 um with one finger. "
        "Each chain is scaled up by the fanout at every stage, so stage k is made of fanout^k copies of the "
        "inverter. The delay is that of the third stage, 50 % to 50 %, the mean of its rising and falling "
        "output edges, with no wiring capacitance. The minimum inverter is the faster one, because a "
        "narrow device of this kit carries more current per drawn width while its gate capacitance per "
        "width stays about the same.")
    say("")
    rows = []
    for label in INVERTERS:
        for corner in CORNERS:
            delays = results[corner.name]["delays"][label]
            rows.append([label, corner.name] + [f"{delays[f]:.1f}" for f in FANOUTS])
    say(table(["Inverter", "Corner"] + [f"FO{f} (ps)" for f in FANOUTS], rows))
    say("")

    # mismatch
    say("## Mismatch")
    say("")
    say("The kit's mismatch library (sg13g2_moslv_mismatch.lib, used by the mos_*_mismatch sections) gives "
        "each device its own random threshold shift and mobility factor that scale with one over the square "
        "root of the gate area, plus an absolute spread of the drawn width and length. The figures are one "
        "sigma for a single device, so the difference of a pair is larger by the square root of two.")
    say("")
    rows = []
    for kind in DEVICES:
        m = mismatch[kind]
        rows.append([DEVICES[kind], f"{m['delvto'] * 1e3:.2f}", f"{m['factuo'] * 100:.2f}",
                     f"{m['dw'] * 1e9:.0f}", f"{m['dl'] * 1e9:.0f}"])
    say(table(["Device", "sigma(Vt) of 1 um2 (mV)", "sigma(beta)/beta of 1 um2 (%)", "sigma(W) (nm)",
               "sigma(L) (nm)"], rows))
    say("")
    say("A unit current source at a given gm/ID then has")
    say("")
    say("    sigma(I)/I = sqrt((gm/ID * sigma(Vt))^2 + (sigma(beta)/beta)^2 + (sigma(W)/W)^2 + (sigma(L)/L)^2)")
    say("")
    say(f"with the first two terms taken at the device's area. The table gives the PMOS gate area at which "
        f"the two area terms alone reach sigma(I)/I = {UNIT_MATCH * 100:.1f} %. The width and length terms "
        "come on top of that and matter for narrow or short devices.")
    say("")
    p = mismatch["pmos"]
    rows = []
    for gm_id in (5, 8, 10, 12):
        area = ((gm_id * p["delvto"]) ** 2 + p["factuo"] ** 2) / UNIT_MATCH**2
        rows.append([f"{gm_id}", f"{area:.2f}"])
    say(table(["gm/ID (1/V)", "area (um2)"], rows))
    say("")
    say(f"A check of the formula in ngspice with mos_tt_mismatch: {MISMATCH_COUNT} PMOS devices of each size "
        f"at the typical corner, all at the VGS that gives gm/ID = {MISMATCH_GM_ID} at L = 1 um, "
        f"VDS = 0.6 V, seed {SEED}.")
    say("")
    rows = []
    for entry in monte_carlo:
        rows.append([f"{entry['width']:g} x {entry['length']:g}", f"{entry['gm_id']:.1f}",
                     f"{entry['predicted'] * 100:.2f}", f"{entry['measured'] * 100:.2f}"])
    say(table(["W x L (um)", "gm/ID (1/V)", "sigma(I)/I from the formula (%)",
               f"sigma(I)/I of {MISMATCH_COUNT} samples (%)"], rows))
    say("")
    say(f"The sample sigma itself is uncertain by about {100 / math.sqrt(2 * MISMATCH_COUNT):.0f} % "
        "(one sigma).")
    say("")
    path.write_text("\n".join(out))


# main

def run_corner(folder, corner, corners_lib):
    text, saves, chain_nodes = corner_deck(corner, corners_lib)
    run_deck(folder, "sweep", text)
    sweep = read_wrdata(folder / "sweep.txt", saves, singlescale=True)
    chain = read_wrdata(folder / "chain.txt", chain_nodes, singlescale=True)

    result = {}
    for kind in DEVICES:
        result[kind] = {}
        for length in LENGTHS:
            name = instance(kind, length)
            rows, peak = gm_id_table(sweep, kind, length)
            result[kind][length] = {
                "rows": rows,
                "peak": peak,
                "vt_sat": abs(sweep_value(sweep, operating(name, kind, "vth"), VT_AT_VGS)),
                "vt_triode": abs(sweep_value(sweep, operating("t" + name, kind, "vth"), VT_AT_VGS)),
            }
    result["ron"] = {}
    name = instance("nmos", 0.13)
    for vgs in TRIODE_VGS:
        current = abs(sweep_value(sweep, operating("t" + name, "nmos", "ids"), vgs))
        result["ron"][vgs] = TRIODE_VDS / current * WIDTH
    result["delays"] = {label: inverter_delays(chain, label) for label in INVERTERS}
    result["sweep"] = sweep
    return result


def run_mismatch(folder, corners_lib, typical, mismatch):
    # VGS for the target gm/ID at L = 1 um, typical corner
    for row in typical["pmos"][1.0]["rows"]:
        if row and row["gm_id"] == MISMATCH_GM_ID:
            vgs = row["vgs"]
            break
    else:
        sys.exit(f"sizing: no gm/ID = {MISMATCH_GM_ID} row for the mismatch check")
    text, saves = mismatch_deck(corners_lib, vgs)
    run_deck(folder, "mismatch", text)
    record = read_wrdata(folder / "mismatch.txt", saves, singlescale=True)
    total = len(MISMATCH_SIZES) * MISMATCH_COUNT
    currents = np.abs(record.values[:total, 0])
    gms = np.abs(record.values[total:, 0])
    entries = []
    for size, (width, length) in enumerate(MISMATCH_SIZES):
        part = slice(size * MISMATCH_COUNT, (size + 1) * MISMATCH_COUNT)
        if np.ptp(currents[part]) == 0:
            sys.exit("sizing: mismatch run gave identical currents, random variation is off")

        # The same VGS gives another gm/ID at another length, so the
        # prediction takes the mean gm/ID of the samples.
        gm_id = float(np.mean(gms[part]) / np.mean(currents[part]))
        entries.append({
            "width": width,
            "length": length,
            "gm_id": gm_id,
            "predicted": unit_sigma(mismatch["pmos"], gm_id, width, length),
            "measured": float(np.std(currents[part], ddof=1) / np.mean(currents[part])),
        })
    return entries


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    return match.group(0) if match else "ngspice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(ROOT / "doc" / "sizing.md"))
    parser.add_argument("--work", help="keep the decks and logs in this folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()

    if not shutil.which("ngspice"):
        sys.exit("sizing: ngspice not on PATH")
    root, ngspice, corners_lib, mismatch_lib = kit_paths()
    mismatch = mismatch_figures(mismatch_lib)

    keep = args.work is not None
    base = Path(args.work) if keep else Path(tempfile.mkdtemp(prefix="sizing-"))
    try:
        folders = {}
        for corner in CORNERS:
            folders[corner.name] = base / corner.name
            prepare(folders[corner.name], root, ngspice)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {c.name: pool.submit(run_corner, folders[c.name], c, corners_lib) for c in CORNERS}
            results = {name: future.result() for name, future in futures.items()}

        folder = base / "mismatch"
        prepare(folder, root, ngspice)
        monte_carlo = run_mismatch(folder, corners_lib, results["typ"], mismatch)
    finally:
        if not keep:
            shutil.rmtree(base, ignore_errors=True)

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    write_report(output, results, mismatch, monte_carlo, ngspice_version())
    print(f"sizing: wrote {output}")


if __name__ == "__main__":
    main()
