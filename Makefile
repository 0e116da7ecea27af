# kerfrac build and test

PYTHON ?= python3
BUILD := build
CONFIG := signoff/kerfrac.toml

RTL := rtl/dsm.sv rtl/scaler.sv
LOGIC := $(wildcard rtl/*.sv)
LOOP_LOGIC := benches/loop/loop_logic.v benches/loop/behave_logic.v

.PHONY: all build lint synth test pytest signoff release wires crossings loop-tt clean

all: build

build: lint synth

lint:
	verilator --lint-only -Wall $(LOGIC) --top-module kerfrac_logic
	verilator --lint-only -Wall $(RTL) --top-module scaler
	verilator --lint-only -Wall rtl/dsm.sv --top-module dsm
	verilator --lint-only -Wall $(RTL) benches/loop/loop_logic.v --top-module loop_logic
	verilator --lint-only -Wall $(RTL) benches/loop/behave_logic.v --top-module behave_logic

# The loop bench synthesises its own copy at each run's parameters; this checks the defaults
synth: $(BUILD)/rtl/loop_logic.json $(BUILD)/rtl/behave_logic.json

$(BUILD)/rtl/%.json: benches/loop/%.v $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -p "read_verilog -sv $(RTL) $<; synth -flatten -top $*; write_json $@"

pytest:
	$(PYTHON) -m pytest

signoff:
	signoff run $(CONFIG)

test: build pytest signoff

# Release bars, with the circuit and layout faults
release: build
	signoff run $(CONFIG) --release

# Converter and divider with every wire load doubled, recorded in doc/wires.md
wires:
	$(PYTHON) benches/wires/run.py --dir $(BUILD)/wires

# Shortest bench of each block at the crossings of the specification's ranges, recorded in doc/crossings.md
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := vco pfdcp buffer divider dtc

crossings:
	mkdir -p $(BUILD)/crossings
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $$corner"; \
		$(PYTHON) benches/$$bench/bench.py --corner $$corner --dir $(BUILD)/crossings/$${bench}_$$corner \
			> $(BUILD)/crossings/$${bench}_$$corner.log 2>&1 || failed="$$failed $$bench/$$corner"; \
	done; done; \
	$(PYTHON) doc/crossings_tables.py --runs $(BUILD)/crossings; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

clean:
	rm -rf $(BUILD)
