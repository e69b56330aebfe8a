PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/wimbex.toml
BENCH ?= adc_dc
CORNER ?= tt
BUILD ?= build

.PHONY: all sim test logic convert bench signoff tables plots phase-order cap-readout clean

all: sim test

# Icarus image of the sequencer, as ngspice's d_cosim loads it
sim: $(BUILD)/wimbex_seq_cosim.vvp

$(BUILD)/wimbex_seq_cosim.vvp: rtl/wimbex_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s wimbex_seq_cosim -o $@ $^

test: logic
	$(PYTHON) -m pytest -q

logic:
	$(MAKE) -C tests/logic

convert: sim
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt
	grep '^#' $(BUILD)/signoff/wimbex.sim.adc_dc/spec/adc_dc/tt/command.log

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

tables:
	$(PYTHON) scripts/gmid_tables.py --jobs 4

clean:
	rm -rf $(BUILD)

# PLOTS AND LONG RUNS
plots:
	$(PYTHON) scripts/plot_dc.py $(BUILD)/signoff/wimbex/spec

cap-readout:
	for corner in tt ss ff; do $(SIGNOFF) sim benches/long/long.toml cap_readout --corner $$corner --out build/long_cap_$$corner; done

phase-order:
	for corner in tt ss ff a17_d19 a19_d17; do $(SIGNOFF) sim benches/long/long.toml phase_order --corner $$corner --out build/long_$$corner; done
