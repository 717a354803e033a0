ENCODER_BUILD := build/encoder
ENCODER_RTL := rtl/encoder.sv
ENCODER_COSIM_LIB := build/encoder_cosim.so
ENCODER_TB := $(ENCODER_BUILD)/tb/encoder_tb
ENCODER_RESET := $(ENCODER_BUILD)/encoder_reset.vvp
ENCODER_SYNTH := $(ENCODER_BUILD)/encoder_synth.v
ENCODER_CELLS := $(ENCODER_BUILD)/encoder_cells.spice

.PHONY: encoder-cosim encoder-cosim-check encoder-bench encoder-netlist encoder-cells-check \
        encoder-test encoder-flow slack-report

# CO-SIMULATION LIBRARY
# vlnggen exits with 0 even when Verilator fails, so the library is removed
# first and must exist afterwards.
encoder-cosim: $(ENCODER_COSIM_LIB)

$(ENCODER_COSIM_LIB): rtl/encoder_cosim.v $(ENCODER_RTL) | $(ENCODER_BUILD)
	@rm -rf $@ build/encoder_cosim_obj_dir
	@if [ -e build/inputs.h ]; then echo "build/inputs.h would break vlnggen"; exit 1; fi
	@cd build && ngspice vlnggen ../rtl/encoder_cosim.v ../$(ENCODER_RTL) > encoder/vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(ENCODER_BUILD)/vlnggen.log; exit 1; }

$(ENCODER_BUILD)/encoder_dig.inc: benches/encoder.inc | $(ENCODER_BUILD)
	@sed 's|\$$ROOT|$(CURDIR)|g' $< > $@

encoder-cosim-check: $(ENCODER_COSIM_LIB) $(ENCODER_BUILD)/encoder_dig.inc
	@ngspice -b tests/cases/encoder_cosim.sp > $(ENCODER_BUILD)/cosim_check.log 2>&1 \
		|| { grep -v '^ Reference' $(ENCODER_BUILD)/cosim_check.log | tail -20; exit 1; }
	@grep -E '^cosim_[a-z]+ = ' $(ENCODER_BUILD)/cosim_check.log

# BENCH AND RESET TEST
# failures and unknown_after_reset are judged by their rows. The reset test's
# other counts have no row, so the target itself fails unless they are zero.
RESET_COUNTS := uncleared_bits release_errors

$(ENCODER_TB): tb/encoder_tb.sv $(ENCODER_RTL) | $(ENCODER_BUILD)
	@verilator --binary --timing -Wall -Wno-DECLFILENAME --top-module encoder_tb \
		--Mdir $(ENCODER_BUILD)/tb -o encoder_tb tb/encoder_tb.sv $(ENCODER_RTL) \
		> $(ENCODER_BUILD)/verilator.log 2>&1 || { tail -20 $(ENCODER_BUILD)/verilator.log; exit 1; }

$(ENCODER_RESET): tb/encoder_reset_tb.sv $(ENCODER_RTL) | $(ENCODER_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -o $@ tb/encoder_reset_tb.sv $(ENCODER_RTL)

encoder-bench: $(ENCODER_TB) $(ENCODER_RESET)
	@$(ENCODER_TB) > $(ENCODER_BUILD)/bench.log 2>&1 || { cat $(ENCODER_BUILD)/bench.log; exit 1; }
	@vvp -n $(ENCODER_RESET) > $(ENCODER_BUILD)/reset.log 2>&1 || { cat $(ENCODER_BUILD)/reset.log; exit 1; }
	@grep -qE '^failures = [0-9]+$$' $(ENCODER_BUILD)/bench.log || { echo "bench printed no result"; exit 1; }
	@grep -qE '^unknown_after_reset = [0-9]+$$' $(ENCODER_BUILD)/reset.log || { echo "reset test printed no result"; exit 1; }
	@grep -hE '^[a-z_]+ = [0-9]+$$' $(ENCODER_BUILD)/bench.log $(ENCODER_BUILD)/reset.log
	@for count in $(RESET_COUNTS); do \
		grep -qE "^$$count = 0$$" $(ENCODER_BUILD)/reset.log || { echo "reset test: $$count is missing or not zero"; exit 1; }; \
	done

# GATE NETLIST FOR POWER BENCHES
encoder-netlist: $(ENCODER_CELLS)

$(ENCODER_SYNTH): scripts/synth_encoder.tcl $(ENCODER_RTL) | $(ENCODER_BUILD)
	@yosys -c scripts/synth_encoder.tcl -- $@ > $(ENCODER_BUILD)/synth.log 2>&1 \
		|| { tail -20 $(ENCODER_BUILD)/synth.log; rm -f $@; exit 1; }

$(ENCODER_CELLS): $(ENCODER_SYNTH) scripts/encoder_netlist.py
	@python3 scripts/encoder_netlist.py --no-include $< $@

encoder-cells-check: $(ENCODER_CELLS) $(ENCODER_COSIM_LIB) $(ENCODER_BUILD)/encoder_dig.inc
	@ngspice -b tests/cases/encoder_cells.sp > $(ENCODER_BUILD)/cells_check.log 2>&1 \
		|| { grep -v '^ Reference' $(ENCODER_BUILD)/cells_check.log | tail -20; exit 1; }
	@grep -E '^cells_[a-z_]+ = ' $(ENCODER_BUILD)/cells_check.log

encoder-test:
	@python3 -m pytest -q tests/test_encoder_netlist.py

# ORFS FLOW
encoder-flow:
	@python3 flow/run.py

# SLACK RECORD
slack-report: encoder-flow
	@python3 scripts/slack_report.py doc/encoder_slack.md
	@echo "wrote doc/encoder_slack.md"

$(ENCODER_BUILD):
	@mkdir -p $@
