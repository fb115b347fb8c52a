# Calibration logic: Icarus testbench, synthesis to the SG13G2 cells, d_cosim demo

PYTHON ?= python3
LOGIC_RTL = rtl/dac_cal.sv

.PHONY: rtl-test synth cosim-demo

build/rtl/tb_dac_cal.vvp: $(LOGIC_RTL) tests/rtl/tb_dac_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tests/rtl/tb_dac_cal.sv $(LOGIC_RTL)

rtl-test: build/rtl/tb_dac_cal.vvp
	vvp -n $< > build/rtl/tb_dac_cal.log; status=$$?; \
	  grep -E "^(checks|failures|unknown_outputs) = " build/rtl/tb_dac_cal.log; exit $$status

# synth.py writes dac_cal.v beside the SPICE netlist
synth: build/synth/dac_cal.spice

build/synth/dac_cal.spice: $(LOGIC_RTL) synth/synth.py
	$(PYTHON) synth/synth.py --out build/synth

build/cosim/dac_cal.vvp: $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(LOGIC_RTL)

cosim-demo: build/cosim/dac_cal.vvp benches/cosim_demo.sp
	ngspice -b benches/cosim_demo.sp > build/cosim/cosim_demo.log 2>&1 || { tail -20 build/cosim/cosim_demo.log; exit 1; }
	grep -E "^(trim_code|done_level|clipped_level) " build/cosim/cosim_demo.log
