# kerfrac build and test

PYTHON ?= python3
BUILD := build
CONFIG := signoff/kerfrac.toml

RTL := rtl/dsm.sv rtl/scaler.sv
LOGIC := $(wildcard rtl/*.sv)
LOOP_LOGIC := benches/loop/loop_logic.v benches/loop/behave_logic.v

.PHONY: all build lint synth test pytest signoff loop-tt clean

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

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

clean:
	rm -rf $(BUILD)
