# mux_core layout: the GDS, the kit's KLayout LVS on it, and its picture for the docs

PYTHON ?= python3
PYTHON_EXE ?= python3
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: gds merged klayout-lvs layout-png

gds: build/gds/mux_core.gds

merged: build/extracted/mux_core_merged.spice

# signoff builds nothing, and signoff/mux_core.toml reads the GDS and the merged extraction
all: build/gds/mux_core.gds build/extracted/mux_core_merged.spice

build/gds/mux_core.gds: layout/mux_core.py
	$(PYTHON) layout/mux_core.py --output $@

# Magic's flat extraction, one MOS call a finger. It is taken from the pex check
# of a copy of signoff/mux_core.toml without its extracted line, because signoff
# extract copies the named netlist instead and refuses a layout that fails LVS,
# which would leave a planted layout fault with a stale netlist.
build/extracted/mux_core_flat.spice: build/gds/mux_core.gds cells/mux_core.spice signoff/mux_core.toml
	mkdir -p build/magic $(@D)
	sed '/^extracted *=/d' signoff/mux_core.toml > build/magic/mux_core_magic.toml
	signoff run build/magic/mux_core_magic.toml --only pex --out build/magic/pex
	cp build/magic/pex/netlists/mux_core.spice $@

# the fingers of each device as m copies of the drawn finger, never as ng
build/extracted/mux_core_merged.spice: build/extracted/mux_core_flat.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< -o $@

# The deck reads the kit's devices as M, R and C elements, while the cells call
# them as subcircuits, as ngspice needs.
build/lvs/mux_core.cdl: cells/mux_core.spice
	mkdir -p $(@D)
	sed -E -e 's/^X(\S+( \S+){4} sg13_lv_[np]mos )/M\1/' -e 's/^X(\S+( \S+){3} rhigh )/R\1/' \
	  -e 's/^X(\S+( \S+){2} cap_cmim )/C\1/' $< > $@

klayout-lvs: build/gds/mux_core.gds build/lvs/mux_core.cdl
	rm -rf build/lvs/run
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/gds/mux_core.gds --netlist=build/lvs/mux_core.cdl --topcell=mux_core \
	  --run_dir=build/lvs/run --run_mode=deep > build/lvs/mux_core.log 2>&1 || { tail -20 build/lvs/mux_core.log; exit 1; }
	grep -E "Outcome" build/lvs/mux_core.log
	grep -q "Comparison mode: PASS" build/lvs/mux_core.log

layout-png: build/gds/mux_core.gds
	$(PYTHON) tools/plot_layout.py $< -o doc/mux_core_layout.png
