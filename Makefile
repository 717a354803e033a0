PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff histogram averaging plots clean

all: encoder-cosim encoder-netlist

include mk/encoder.mk
include mk/layout.mk
include mk/sweeps.mk

# TESTS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# CONVERTER AT TYPICAL
# each bench prints its histogram line among its figures
histogram: all extracted
	$(SIGNOFF) sim signoff/murflash.toml ramp sine --corner tt

# ARRAY SIZING
averaging:
	$(PYTHON) -m murflash.averaging

# README PLOTS FROM THE LAST FULL RUN
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_results.py build/signoff/murflash

clean:
	rm -rf build
