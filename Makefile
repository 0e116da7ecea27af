# kerfrac build and test

PYTHON ?= python3
BUILD := build
CONFIG := signoff/kerfrac.toml

RTL := rtl/dsm.sv rtl/scaler.sv

.PHONY: all build lint test pytest signoff loop-tt clean

all: build

build: lint $(BUILD)/rtl/cosim_loop.vvp $(BUILD)/rtl/cosim_behave.vvp

lint:
	verilator --lint-only -Wall $(RTL) --top-module scaler
	verilator --lint-only -Wall rtl/dsm.sv --top-module dsm

$(BUILD)/rtl/%.vvp: benches/loop/%.v $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL) $<

pytest:
	$(PYTHON) -m pytest

signoff:
	signoff run $(CONFIG)

test: build pytest signoff

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

clean:
	rm -rf $(BUILD)
