#!/usr/bin/env python3
"""Synthesise dac_cal to the SG13G2 standard cells and write its Verilog and SPICE netlists."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "dac_cal"

# Port order of the SPICE subcircuit, as the benches instantiate it
SPICE_PORTS = ["vdd", "vss", "clk", "rst_n", "start", "pd", "cmp", "cmp_clk", "chop",
               *(f"trim{bit}" for bit in range(7, -1, -1)), "done", "clipped"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def stdcell_dir():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def yosys_script(rtl, liberty, netlist):
    return f"""
read_liberty -lib {liberty}
read_slang {rtl}
hierarchy -check -top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""


def subckt_ports(spice_text):
    """Port lists of every subcircuit in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", spice_text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def spice_net(name):
    """A SPICE node name for a Verilog net or bus bit, so trim[3] becomes trim3."""
    name = name.strip().lstrip("\\")
    bus = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if bus:
        name = bus[1] + bus[2]
    return re.sub(r"[^\w]", "_", name)


def to_spice(verilog_text, cell_ports):
    """Convert a flat Yosys netlist of library cells to a SPICE subcircuit of dac_cal."""
    body = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    if re.search(r"^\s*assign\b", body, re.M):
        raise ValueError("the netlist has assign statements, which a SPICE netlist can't hold")

    instance = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    pin = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
    lines = [f"* {TOP} on the SG13G2 standard cells, written by synth/synth.py",
             f".subckt {TOP} " + " ".join(SPICE_PORTS)]
    nets = {}
    count = 0
    for cell, name, connections in instance.findall(body):
        if cell in ("module", "input", "output", "wire", "inout"):
            continue
        if cell not in cell_ports:
            raise ValueError(f"cell {cell} of instance {name} is not in the SPICE library")
        given = {port: net for port, net in pin.findall(connections)}
        nodes = []
        for port in cell_ports[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif given.get(port, "").strip():
                net = given[port].strip()
                if re.fullmatch(r"\d+'[bh][01xzXZ]+", net):
                    raise ValueError(f"constant {net} on {name}.{port}; hilomap should have tied it")
                node = spice_net(net)
                if nets.setdefault(node, net) != net:
                    raise ValueError(f"nets {nets[node]} and {net} both become node {node}")
                nodes.append(node)
            else:
                nodes.append(f"nc_{spice_net(name)}_{port}")
        lines.append(f"X{spice_net(name)} " + " ".join(nodes) + f" {cell}")
        count += 1
    if not count:
        raise ValueError("no cell instances found in the netlist")
    missing = [port for port in SPICE_PORTS[2:] if port not in nets]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} reach no cell")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "synth"), help="output folder")
    parser.add_argument("--liberty", default=str(stdcell_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{TOP}.v"
    script = out / f"{TOP}.ys"
    script.write_text(yosys_script(ROOT / "rtl" / f"{TOP}.sv", args.liberty, netlist))
    done = subprocess.run(["yosys", "-q", "-l", str(out / "yosys.log"), "-s", str(script)])
    if done.returncode:
        sys.exit(f"yosys failed, see {out / 'yosys.log'}")

    cell_ports = subckt_ports((stdcell_dir() / "spice" / "sg13g2_stdcell.spice").read_text())
    (out / f"{TOP}.spice").write_text(to_spice(netlist.read_text(), cell_ports))
    print(f"wrote {netlist} and {out / (TOP + '.spice')}")


if __name__ == "__main__":
    main()
