"""Icarus runs of the dac_cal testbench on the RTL and on the synthesised netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac_cal.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_dac_cal.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

sys.path.insert(0, str(ROOT / "synth"))
import synth  # noqa: E402


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(checks|failures|unknown_outputs) = (\d+)$", text)}


def simulate(tmp_path, sources, defines=(), plusargs=()):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(vvp), str(BENCH),
                    *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=900)
    print(done.stdout[-3000:])
    return done.returncode, figures(done.stdout)


def cell_models(tmp_path):
    """The kit's cell models without specify blocks, which Icarus can't parse, and zero delay."""
    text = (STDCELL / "verilog" / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"(?s)\bspecify\b.*?\bendspecify\b", "", text)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    models = tmp_path / "sg13g2_stdcell_functional.v"
    models.write_text(text)
    return [models, STDCELL / "verilog" / "sg13g2_udp.v"]


def test_rtl_bench_passes(tmp_path):
    code, found = simulate(tmp_path, [RTL])
    assert found["failures"] == 0
    assert found["checks"] >= 100
    assert found["unknown_outputs"] == 0
    assert code == 0


def test_bench_catches_swapped_plant(tmp_path):
    code, found = simulate(tmp_path, [RTL], plusargs=["+plant_sign_swapped"])
    assert found["failures"] > 0
    assert code != 0


def test_netlist_passes_bench(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "synth" / "synth.py"), "--out", str(tmp_path / "synth")], check=True)
    spice = (tmp_path / "synth" / "dac_cal.spice").read_text()
    assert re.search(r"(?m)^Xsearch_gate search_clk root_clk search_enable vdd vss sg13g2_lgcp_1$", spice)
    assert re.search(r"(?m)^Xroot_gate root_clk root_enable clk vdd vss sg13g2_and2_1$", spice)
    code, found = simulate(tmp_path, [tmp_path / "synth" / "dac_cal.v", *cell_models(tmp_path)], defines=["GATE_LEVEL"])
    assert found["failures"] == 0
    assert found["checks"] >= 100
    assert found["unknown_outputs"] == 0
    assert code == 0


PORTS = {"sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def netlist(body):
    ports = " ".join(port.split("[")[0] for port in synth.SPICE_PORTS[2:] if not port.startswith("trim"))
    return f"module dac_cal({ports}, trim);\n  output [7:0] trim;\n{body}\nendmodule\n"


def test_spice_pins_follow_library_order():
    body = "  sg13g2_dfrbpq_1 _7_ (\n    .RESET_B(rst_n),\n    .D(trim[3]),\n    .CLK(clk),\n    .Q(done)\n  );\n"
    for port in synth.SPICE_PORTS[2:]:
        net = re.sub(r"trim(\d)", r"trim[\1]", port)
        body += f"  sg13g2_inv_1 i_{port} (.A(clk), .Y({net}));\n"
    text = synth.to_spice(netlist(body), PORTS)
    assert "X_7_ done clk trim3 rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert text.splitlines()[1].split()[1:] == ["dac_cal", *synth.SPICE_PORTS]


def test_spice_refuses_assign_and_unknown_cell():
    with pytest.raises(ValueError, match="assign"):
        synth.to_spice(netlist("  assign done = clk;"), PORTS)
    with pytest.raises(ValueError, match="not in the SPICE library"):
        synth.to_spice(netlist("  sg13g2_nand2_1 _1_ (.A(clk), .B(pd), .Y(done));"), PORTS)
