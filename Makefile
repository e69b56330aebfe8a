PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/wimbex.toml
BENCH ?= adc_dc
CORNER ?= tt
BUILD ?= build

.PHONY: all sim test logic convert bench signoff tables clean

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

convert:
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

tables:
	$(PYTHON) scripts/gmid_tables.py --jobs 4

clean:
	rm -rf $(BUILD)
