SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all test loop signoff ci plots crossings

all: test

test:
	$(PYTHON) -m unittest discover -s tests -t .

loop:
	signoff sim signoff/bervane.toml loop --corner tt

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

ci: test
	mkdir -p build
	$(MAKE) signoff

# The two plots of doc/plots: the loop bench at tt, then a tuning sweep on the
# header and cells that signoff wrote for that run
plots:
	signoff sim signoff/bervane.toml loop --corner tt
	$(PYTHON) scripts/plots.py lock build/signoff/bervane.sim.loop/spec/loop/tt
	$(PYTHON) scripts/plots.py tuning build/signoff/bervane.sim.loop/spec/loop/tt

# Each block's shortest bench and the model bench at the crossings of the
# specification's ranges, outside CI; writes doc/crossings.rst
CROSSINGS_RUN ?= crossings
crossings:
	$(PYTHON) scripts/crossings.py --run "$(CROSSINGS_RUN)"
