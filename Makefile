# SAWXO: 32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2.
SIGNOFF ?= signoff
PYTHON  ?= python3
CFG     := signoff/sawxo.toml

.PHONY: all build sim pytest signoff test clean plots layout

all: build

# The circuits are hand-written netlists and the benches plain decks: nothing
# is generated from them yet.
# circuits/sawxo_load_bank.sp is typed out by scripts/gen_load_bank.py; build
# makes it again in build/gen/, and signoff's rebuilt check compares the two.
build:
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_load_bank.py build/gen/sawxo_load_bank.sp

# The whole circuit at the typical corner: 200 crystal cycles; prints the
# frequency (f_tran_ppm), XIN amplitude (ain_mv), supply current (idd_ua),
# output duty cycle (clk_duty_pct) and the rest of the osc bench's figures.
sim:
	$(SIGNOFF) sim $(CFG) osc --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CFG)

test:
	bash .ci/run

clean:
	rm -rf build

# The datasheet's plots from the last `make signoff` (needs matplotlib)
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/sawxo

# The OTA's layout, drawn from circuits/sawxo_ota.sp by a klayout.db script
# (KLayout's own Python); GDS under build/ only. Signed off by
# `signoff run signoff/sawxo_ota.toml`.
layout:
	@mkdir -p build/gds
	klayout -zz -r layout/sawxo_ota.py -rd out=build/gds/sawxo_ota.gds
