IVERILOG ?= iverilog
BUILD ?= build

# tune_search has no delays of its own and takes the timescale of the file
# compiled ahead of it, so the inherited-timescale warning is switched off
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

SEARCH_RTL = rtl/tune_search.sv
COSIM_TOP = rtl/tune_search_cosim.sv
LOGIC_BENCH = tests/logic/tune_search_tb.sv

.PHONY: all logic model layout plates clean

all: logic model layout

# SEARCH LOGIC
logic: $(BUILD)/tune_search.vvp $(BUILD)/tune_search_tb.vvp

$(BUILD)/tune_search.vvp: $(COSIM_TOP) $(SEARCH_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tune_search_cosim -o $@ $^

$(BUILD)/tune_search_tb.vvp: $(LOGIC_BENCH) $(SEARCH_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tune_search_tb -o $@ $^

# RAIL MODEL
OPENVAF ?= openvaf

model: $(BUILD)/abbrect_rail.osdi

$(BUILD)/abbrect_rail.osdi: model/abbrect_rail.va | $(BUILD)
	$(OPENVAF) $< -o $@

# LAYOUT
# Each cell is drawn in a fresh folder of its own, because Magic would load and paint over a
# .mag left by an earlier run. The paths are relative, so that the faults check's copy of the
# project builds into its own tree. layout/extract.tcl then extracts each GDS flat, with
# signoff's settings, into extract/CELL.spice, and scripts/merge_extraction.py writes
# CELL.merged.spice from it: the same netlist with its parallel devices merged, which the
# block configurations simulate (their extracted key). CELL.scaled.spice has its capacitors
# scaled by the kit's field-oxide corner parameter, for the top. Magic exits cleanly after a
# failed script, so the GDS and the extraction are checked for.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = rectifier tuning_bank tank_capacitor

layout: plates | $(BUILD)
	@for cell in $(LAYOUT_CELLS); do \
	  rm -rf $(BUILD)/layout/$$cell; \
	  mkdir -p $(BUILD)/layout/$$cell/extract; \
	  (cd $(BUILD)/layout/$$cell && $(MAGIC) ../../../layout/$$cell.tcl </dev/null >magic.log 2>&1); \
	  grep "DRC errors" $(BUILD)/layout/$$cell/magic.log; \
	  test -s $(BUILD)/layout/$$cell/$$cell.gds || { echo "error: no GDS for $$cell"; tail $(BUILD)/layout/$$cell/magic.log; exit 1; }; \
	  (cd $(BUILD)/layout/$$cell/extract && CELL=$$cell $(MAGIC) ../../../../layout/extract.tcl </dev/null >magic.log 2>&1); \
	  test -s $(BUILD)/layout/$$cell/extract/$$cell.spice || { echo "error: no extraction of $$cell"; tail $(BUILD)/layout/$$cell/extract/magic.log; exit 1; }; \
	  python3 scripts/merge_extraction.py $(BUILD)/layout/$$cell/extract/$$cell.spice circuit/$$cell.spice \
	    $(BUILD)/layout/$$cell/$$cell.merged.spice $(BUILD)/layout/$$cell/$$cell.scaled.spice || exit 1; \
	done

# MIM PLATES
# The kit's MIM model has no capacitance to the substrate, so a lone MIM of each size that the
# schematic-simulated cells use is drawn and extracted as above, and scripts/add_plates.py
# writes each of those cells to plates/CELL.spice with the plates' capacitance to vss added.
MIM_SIZES = 15
PLATE_CELLS = tuning_bank
MIM_EXTRACTIONS = $(foreach size,$(MIM_SIZES),$(BUILD)/layout/mim_$(size)x$(size)/extract/mim_$(size)x$(size).spice)

plates: | $(BUILD)
	@for size in $(MIM_SIZES); do \
	  cell=mim_$${size}x$$size; \
	  rm -rf $(BUILD)/layout/$$cell; \
	  mkdir -p $(BUILD)/layout/$$cell/extract; \
	  (cd $(BUILD)/layout/$$cell && W=$$size L=$$size $(MAGIC) ../../../layout/mim_plate.tcl </dev/null >magic.log 2>&1); \
	  grep "DRC errors" $(BUILD)/layout/$$cell/magic.log; \
	  test -s $(BUILD)/layout/$$cell/$$cell.gds || { echo "error: no GDS for $$cell"; tail $(BUILD)/layout/$$cell/magic.log; exit 1; }; \
	  (cd $(BUILD)/layout/$$cell/extract && CELL=$$cell $(MAGIC) ../../../../layout/extract.tcl </dev/null >magic.log 2>&1); \
	  test -s $(BUILD)/layout/$$cell/extract/$$cell.spice || { echo "error: no extraction of $$cell"; tail $(BUILD)/layout/$$cell/extract/magic.log; exit 1; }; \
	done
	@rm -rf $(BUILD)/plates
	@mkdir -p $(BUILD)/plates
	@for cell in $(PLATE_CELLS); do \
	  python3 scripts/add_plates.py circuit/$$cell.spice $(BUILD)/plates/$$cell.spice $(MIM_EXTRACTIONS) || exit 1; \
	done

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

# TESTS AND SIGN-OFF
export PYTHONPATH := $(CURDIR)

.PHONY: check test signoff system-plot datasheet-plot layout-plot port-budget

check: test signoff

test: logic model
	python3 -m pytest -q tests

signoff: logic model layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/rectifier.toml
	signoff run signoff/tuning_bank.toml
	signoff run signoff/tank_capacitor.toml
	signoff run signoff/abbrect.toml

# WHOLE CIRCUIT AT TYPICAL
system-plot: logic
	signoff sim signoff/abbrect.toml system --corner tt
	python3 scripts/plot_system.py build/signoff/abbrect.sim.system/spec/system/tt/system.raw doc/system_tt.png

# DATASHEET CURVES
# From the model bench's tables of the last signoff run of the top.
MODEL_RUNS = build/signoff/abbrect/spec/model

datasheet-plot:
	python3 scripts/plot_datasheet.py --tt $(MODEL_RUNS)/tt --ss_cold $(MODEL_RUNS)/ss_cold \
	  --ff_hot $(MODEL_RUNS)/ff_hot --out doc

# LAYOUT PICTURES
# KLayout's Python module is in the tool suite's own interpreter.
PYTHON_EXE ?= python3

layout-plot: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/$$cell/$$cell.gds doc/$${cell}_layout.png; \
	done

# PORT BUDGET
# Capacitance, passive share and conductance of each part on the RF port at code 16 and the
# -12 dBm amplitude, at the three corners (scripts/port_budget.py, about 6 CPU-minutes).
# BANK_NETLIST=build/layout/tuning_bank/tuning_bank.scaled.spice takes the drawn bank.
BANK_NETLIST ?= $(BUILD)/plates/tuning_bank.spice
TANK_NETLIST ?= $(BUILD)/layout/tank_capacitor/tank_capacitor.scaled.spice

port-budget: layout
	python3 scripts/port_budget.py --bank $(BANK_NETLIST) --tank $(TANK_NETLIST) --out $(BUILD)/port_budget
