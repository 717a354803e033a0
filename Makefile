PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff histogram averaging plots datasheet clean

all: encoder-cosim encoder-netlist

include mk/encoder.mk
include mk/layout.mk
include mk/sweeps.mk

# TESTS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side and print their logs in turn.
signoff:
	@mkdir -p build; runs=""; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		$(SIGNOFF) run $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; status=0; for run in $$runs; do \
		config=$${run#*:}; wait $${run%%:*} || status=1; \
		echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

# CONVERTER AT TYPICAL
# each bench prints its histogram line among its figures
histogram: all extracted
	$(SIGNOFF) sim signoff/murflash.toml ramp sine --corner tt

# ARRAY SIZING
averaging:
	$(PYTHON) -m murflash.averaging

# PLOTS AND DATASHEET FROM THE LAST FULL RUN
RESULTS ?= build/signoff/murflash

plots: layout-png
	PYTHONPATH=. $(PYTHON) scripts/plot_results.py $(RESULTS)

datasheet: plots
	$(PYTHON) scripts/datasheet.py $(RESULTS)

clean:
	rm -rf build
