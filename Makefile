IVERILOG ?= iverilog
BUILD ?= build

# tune_search has no delays of its own and takes the timescale of the file
# compiled ahead of it, so the inherited-timescale warning is switched off
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

SEARCH_RTL = rtl/tune_search.sv
COSIM_TOP = rtl/tune_search_cosim.sv
LOGIC_BENCH = tests/logic/tune_search_tb.sv

.PHONY: all logic clean

all: logic

# SEARCH LOGIC
logic: $(BUILD)/tune_search.vvp $(BUILD)/tune_search_tb.vvp

$(BUILD)/tune_search.vvp: $(COSIM_TOP) $(SEARCH_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tune_search_cosim -o $@ $^

$(BUILD)/tune_search_tb.vvp: $(LOGIC_BENCH) $(SEARCH_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tune_search_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

# TESTS AND SIGN-OFF
export PYTHONPATH := $(CURDIR)

.PHONY: check test signoff system-plot

check: test signoff

test: logic
	python3 -m pytest -q tests

signoff: logic
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/abbrect.toml

# WHOLE CIRCUIT AT TYPICAL
system-plot: logic
	signoff sim signoff/abbrect.toml system --corner tt
	python3 scripts/plot_system.py build/signoff/abbrect.sim.system/spec/system/tt/system.raw doc/system_tt.png
