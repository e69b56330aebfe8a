PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/wimbex.toml
BENCH ?= adc_dc
CORNER ?= tt
BUILD ?= build

.PHONY: all sim layout test logic convert bench signoff tables plots phase-order cap-readout crossings dc-mismatch range-ends core-fold model-long idle-drift rst-release benches clean

all: sim layout test

# Icarus image of the sequencer, as ngspice's d_cosim loads it
sim: $(BUILD)/wimbex_seq_cosim.vvp

$(BUILD)/wimbex_seq_cosim.vvp: rtl/wimbex_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s wimbex_seq_cosim -o $@ $^

# Drawn MDAC core leaves, as sign-off reads them
layout:
	$(PYTHON) scripts/draw_core.py

# Generated decks
benches:
	$(PYTHON) scripts/make_core_benches.py
	$(PYTHON) scripts/make_ota_loop.py
	$(PYTHON) scripts/make_phase_order.py

test:
	$(PYTHON) -m pytest -q

# The sign-off logic bench, run alone: the sequencer around the model, and the reset test
logic:
	$(PYTHON) benches/logic.py $(BUILD)/logic

convert: sim
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt
	grep '^#' $(BUILD)/signoff/wimbex.sim.adc_dc/spec/adc_dc/tt/command.log

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	$(SIGNOFF) run signoff/wimbex.toml
	$(SIGNOFF) run signoff/mdac_core.toml

tables:
	$(PYTHON) scripts/gmid_tables.py --jobs 4

clean:
	rm -rf $(BUILD)

# PLOTS AND LONG RUNS
# The DC plot reads the last `make signoff`, or without one runs adc_dc at the three corners (about an hour);
# the model plots read `make model-long`.
DC_RUNS := $(if $(wildcard $(BUILD)/signoff/wimbex/spec/adc_dc),$(BUILD)/signoff/wimbex/spec,$(BUILD)/dc_runs/spec)

plots: model-long $(DC_RUNS)/adc_dc
	$(PYTHON) -m pip install -q ".[plot]"
	$(PYTHON) scripts/plot_model.py $(BUILD)/model_long/spec/model_long/tt --out doc/plots
	$(PYTHON) scripts/plot_dc.py $(DC_RUNS)
	klayout -zz -r scripts/plot_layout.py

$(BUILD)/dc_runs/spec/adc_dc: sim layout
	$(SIGNOFF) sim signoff/wimbex.toml adc_dc --out $(BUILD)/dc_runs

cap-readout:
	for corner in tt ss ff; do $(SIGNOFF) sim benches/long/long.toml cap_readout --corner $$corner --out build/long_cap_$$corner; done

phase-order:
	for corner in tt ss ff a17_d19 a19_d17; do $(SIGNOFF) sim benches/long/long.toml phase_order --corner $$corner --out build/long_$$corner; done

# Shortest benches at the corner crossings
crossings: sim
	$(PYTHON) scripts/crossings.py

dc-mismatch: sim layout
	$(SIGNOFF) sim benches/long/mismatch.toml adc_dc --corner tt --out $(BUILD)/dc_mismatch
	grep -h '^beta\|^error_lsb\|^fit_error_lsb\|^offset_lsb\|^# estimation' $(BUILD)/dc_mismatch/spec/adc_dc/*/command.log

# Both ends of the full scale at tt and on three mismatch samples
range-ends: sim layout
	$(SIGNOFF) sim benches/long/range.toml adc_range --corner tt --out $(BUILD)/range_ends
	grep -h '^# end\|^beta\|^range_error_lsb' $(BUILD)/range_ends/spec/adc_range/*/command.log

# Folding nodes and output-branch currents through the largest P step, extracted OTA at ss -20 C
core-fold: layout
	$(SIGNOFF) extract signoff/mdac_core.toml ota
	$(PYTHON) scripts/make_fold_deck.py
	$(SIGNOFF) sim benches/long/fold.toml core_settle --corner ss --at temp=-20 --out $(BUILD)/fold/run
	grep -h '^fold\|^branch\|^sink\|^low\|^vbpc\|^settle_ns\|^step_v' $(BUILD)/fold/run/spec/core_settle/*/run.log

# The model's INL and DNL from a slow ramp and its SNDR against input level, from block runs at tt
model-long: sim layout
	$(SIGNOFF) sim benches/long/model.toml model_long --corner tt --out $(BUILD)/model_long
	cat $(BUILD)/model_long/spec/model_long/tt/summary.txt

rst-release: sim layout
	$(SIGNOFF) sim benches/long/rst_release.toml adc_dc --corner ff --out $(BUILD)/rst_release
	grep -h '^# dc\|^beta\|^error_lsb' $(BUILD)/rst_release/spec/adc_dc/ff/command.log

idle-drift: sim layout
	$(SIGNOFF) sim benches/long/idle.toml idle_drift --corner ff --out $(BUILD)/idle_drift
