PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/wimbex.toml
BENCH ?= adc_dc
CORNER ?= tt
BUILD ?= build

.PHONY: all sim layout test logic convert bench signoff tables plots phase-order cap-readout crossings dc-mismatch range-ends core-fold model-long idle-drift rst-release step-proof benches clean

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
# The DC, settling and loop-gain plots read the last `make signoff`, or without one run their benches (adc_dc at
# the three corners takes about an hour); the model plots read `make model-long`.
SIGNOFF_RUN := $(BUILD)/signoff/wimbex
DC_RUNS := $(if $(wildcard $(SIGNOFF_RUN)/spec/adc_dc),$(SIGNOFF_RUN)/spec,$(BUILD)/dc_runs/spec)
SETTLE_SIGNED := $(firstword $(wildcard $(SIGNOFF_RUN)/spec/mdac_settle/ss_temp_-20*/residue_p.txt))
LOOP_SIGNED := $(firstword $(wildcard $(SIGNOFF_RUN)/spec/ota_loop/*/loop_t.txt))
SETTLE_RUN := $(if $(SETTLE_SIGNED),$(SIGNOFF_RUN),$(BUILD)/settle_run)
LOOP_RUN := $(if $(LOOP_SIGNED),$(SIGNOFF_RUN),$(BUILD)/loop_run)
SETTLE_FILE := $(or $(SETTLE_SIGNED),$(BUILD)/settle_run/spec/mdac_settle/ss_temp_-20.0/residue_p.txt)
LOOP_FILE := $(or $(LOOP_SIGNED),$(BUILD)/loop_run/spec/ota_loop/ss_temp_85.0/loop_t.txt)

plots: model-long $(DC_RUNS)/adc_dc $(SETTLE_FILE) $(LOOP_FILE) | layout
	$(PYTHON) -m pip install -q ".[plot]"
	$(PYTHON) scripts/plot_model.py $(BUILD)/model_long/spec/model_long/tt --out doc/plots
	$(PYTHON) scripts/plot_dc.py $(DC_RUNS)
	$(PYTHON) scripts/plot_settle.py $(SETTLE_RUN)
	$(PYTHON) scripts/plot_loop.py $(LOOP_RUN)
	klayout -zz -r scripts/plot_layout.py

# sim and layout are phony, so they are order-only here to keep a finished run from being made again.
$(BUILD)/dc_runs/spec/adc_dc: | sim layout
	$(SIGNOFF) sim signoff/wimbex.toml adc_dc --out $(BUILD)/dc_runs

$(BUILD)/settle_run/spec/mdac_settle/ss_temp_-20.0/residue_p.txt: | sim layout
	$(SIGNOFF) sim signoff/wimbex.toml mdac_settle --corner ss --at temp=-20 --out $(BUILD)/settle_run

$(BUILD)/loop_run/spec/ota_loop/ss_temp_85.0/loop_t.txt: | layout
	$(SIGNOFF) sim -j 1 signoff/wimbex.toml ota_loop --corner ss --at temp=-20,85 --out $(BUILD)/loop_run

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

# adc_dc's records at its step cap, at half of it and at 0.5 ns, at tt and ff
step-proof: sim layout
	for corner in tt ff; do for bench in adc_step_cap adc_step_half adc_step_ref; do \
		$(SIGNOFF) sim benches/long/step.toml $$bench --corner $$corner --out $(BUILD)/step/$$bench-$$corner; done; done
	$(PYTHON) scripts/compare_steps.py $(BUILD)/step tt ff

rst-release: sim layout
	$(SIGNOFF) sim benches/long/rst_release.toml adc_dc --corner ff --out $(BUILD)/rst_release
	grep -h '^# dc\|^beta\|^error_lsb' $(BUILD)/rst_release/spec/adc_dc/ff/command.log

idle-drift: sim layout
	$(SIGNOFF) sim benches/long/idle.toml idle_drift --corner ff --out $(BUILD)/idle_drift
