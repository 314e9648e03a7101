SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# The environment that make setup builds, where it exists
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all setup test layout layout-plot loop signoff ci plots crossings ring-rc

all: test

# System packages and build/venv, as CI has them
setup:
	bash scripts/setup.sh

test:
	$(PYTHON) -m unittest discover -s tests -t .
	$(PYTHON) tests/rtl/unit_bench.py

# The ring core's GDS, its Magic extraction and the same netlist with each
# transistor's fingers joined, which the benches simulate
layout: build/extracted/ring_core_merged.spice

build/gds/ring_core.gds: layout/ring_core.py
	mkdir -p build/gds
	$(PYTHON) layout/ring_core.py $@

build/extracted/ring_core_merged.spice: build/gds/ring_core.gds circuits/ring_core.spice scripts/merge_fingers.py
	signoff extract signoff/ring_core.toml ring_core -D merged= --out build/extracted/log
	$(PYTHON) scripts/merge_fingers.py build/extracted/ring_core.spice $@

# doc/plots/ring_core_layout.png from the GDS
layout-plot: build/gds/ring_core.gds
	klayout -zz -r scripts/layout_plot.py -rd gds=build/gds/ring_core.gds -rd out=doc/plots/ring_core_layout.png

loop: layout
	signoff sim signoff/bervane.toml loop --corner tt

signoff: layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

ci: test
	$(MAKE) signoff

# The plots of doc/plots, from the bands, loop and model benches at tt
plots: layout
	signoff sim signoff/bervane.toml bands loop model --corner tt --samples 0 --out build/plots
	$(PYTHON) scripts/plots.py lock build/plots/spec/loop/tt
	$(PYTHON) scripts/plots.py tuning build/plots/spec/bands/tt
	$(PYTHON) scripts/phase_noise_plot.py build/plots/spec/model/tt/noise_budget.json

# Each block's shortest bench and the model bench at the fourth crossing of the
# specification's ranges (ff, 1.89 V, -40 C, high passives), outside CI; the other
# three are corners of signoff/bervane_range.toml. Writes doc/crossings.rst
CROSSINGS_RUN ?= crossings
crossings: layout
	$(PYTHON) scripts/crossings.py --run "$(CROSSINGS_RUN)"

# Magic's resistive extraction of the ring core, and the spacing bench's nominal
# run at tt on it against the capacitance-only one, outside CI
RING_RC ?= build/ring_rc
ring-rc: build/extracted/ring_core_merged.spice
	$(PYTHON) scripts/ring_rc.py --gds build/gds/ring_core.gds --out $(RING_RC)
