# wimpel-dac: `make tone` runs the tone at typical, `make test` runs every check

PYTHON ?= python3
CONFIG = signoff/wimpel_dac.toml
TONE_RUN = build/signoff/wimpel_dac.sim.sfdr_low/spec/sfdr_low/typ

# the included rules must not take over the default goal
.DEFAULT_GOAL := all

include make/measure.mk
include make/logic.mk

.PHONY: all tone test signoff pending sfdr-midcode clean

# the logic on the kit's cells for the power-down bench, and compiled for d_cosim
all: synth build/cosim/dac_cal.vvp

tone: all
	signoff sim $(CONFIG) sfdr_low --corner typ
	$(PYTHON) tools/plot_spectrum.py $(TONE_RUN)/sfdr_low.txt --vectors "vout v(xdut.xmux.ga) v(xdut.xmux.gb)" \
	  --plus vout --minus none --t0 $$(cat $(TONE_RUN)/sfdr_low.t0) --bin 7 \
	  --title "tone near fs/16, typical, schematic" -o doc/spectrum_sfdr_low_typ.png

# sfdr at mid code with no calibration, for the image the calibration removes
sfdr-midcode: all
	signoff sim $(CONFIG) sfdr_mid --corner typ

test: all test-python rtl-test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
