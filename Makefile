# wimpel-dac: `make tone` runs the tone at typical, `make test` runs every check

PYTHON ?= python3
CONFIG = signoff/wimpel_dac.toml
TONE_RUN = build/signoff/wimpel_dac.sim.sfdr_low/spec/sfdr_low/typ

# the included rules must not take over the default goal
.DEFAULT_GOAL := all

include make/measure.mk
include make/logic.mk
include make/layout.mk

.PHONY: all python-packages tone test signoff pending sfdr-midcode calibration crossed clean

# the logic on the kit's cells for the power-down bench, and compiled for d_cosim
all: synth build/cosim/dac_cal.vvp

# the Python packages of requirements.txt, where missing
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tone: python-packages
	$(MAKE) all
	signoff sim $(CONFIG) sfdr_low --corner typ
	$(PYTHON) tools/plot_spectrum.py $(TONE_RUN)/sfdr_low.txt --vectors "vout v(xdut.xmux.ga) v(xdut.xmux.gb) v(xdut.xmux.vb)" \
	  --plus vout --minus none --t0 $$(cat $(TONE_RUN)/sfdr_low.t0) --bin 7 \
	  --title "tone near fs/16, typical, extracted mux_core" -o doc/spectrum_sfdr_low_typ.png

# longer runs kept out of CI, their figures recorded in the README
EXTRA = benches/extra.toml
CROSSED = ss_cold_high ff_hot_low tt_cold tt_hot ss_bcs ff_wcs
CROSSED_BENCHES = strongarm_offset detector clock_delay linearity gates fullscale

# sfdr at mid code with no calibration, for the image the calibration removes
sfdr-midcode: all
	signoff sim $(EXTRA) sfdr_mid --corner typ

# the full search on transistors at every corner, more than 196 CPU minutes each
calibration: all
	signoff sim $(EXTRA) calibration --corner typ,slow,fast -j 3

# each block's shortest bench where the specification's ranges cross
crossed: all
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.txt 2>&1; \
	  tail -3 build/crossed/$$bench.$$corner.txt; done; done
	$(PYTHON) tools/crossed_table.py build/crossed -o doc/crossed_corners.md

# every configuration in signoff/, whole
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: python-packages
	$(MAKE) all test-python rtl-test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  $(MAKE) --no-print-directory pending; exit $$status

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
