# kerfrac build and test

PYTHON ?= python3
BUILD := build
CONFIG := signoff/kerfrac.toml

RTL := rtl/dsm.sv rtl/scaler.sv
LOGIC := $(wildcard rtl/*.sv)
LOOP_LOGIC := benches/loop/loop_logic.v benches/loop/behave_logic.v

.PHONY: all build lint synth setup test pytest signoff release wires crossings loop-tt planted clean

# Install the Python packages once for each interpreter, into that interpreter. signoff starts
# the benches as python3 from PATH, so PYTHON's own folder is put first on PATH for it.
PYTHON_PATH := $(shell command -v $(PYTHON))
PYTHON_FOLDER := $(patsubst %/,%,$(dir $(PYTHON_PATH)))
SETUP := $(BUILD)/setup/python$(subst /,_,$(PYTHON_PATH)).stamp
SIGNOFF := PATH="$(PYTHON_FOLDER):$$PATH" signoff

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

setup: $(SETUP)

$(SETUP): requirements.txt
	@[ -n "$(PYTHON_PATH)" ] || { echo "no $(PYTHON) on PATH"; exit 1; }
	@echo "== installing requirements.txt into $(PYTHON_PATH)"
	$(PYTHON) -m pip --version >/dev/null 2>&1 || $(PYTHON) -m ensurepip
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c "import numpy, scipy, pytest"
	mkdir -p $(@D)
	touch $@

pytest: $(SETUP)
	$(PYTHON) -m pytest

signoff: $(SETUP)
	$(SIGNOFF) run $(CONFIG)

test: build pytest signoff

# Release bars, with the circuit and layout faults
release: build $(SETUP)
	$(SIGNOFF) run $(CONFIG) --release

# Converter and divider with every wire load doubled, recorded in doc/wires.md
wires: $(SETUP)
	$(PYTHON) benches/wires/run.py --dir $(BUILD)/wires

# Shortest bench of each block at the crossings of the specification's ranges, recorded in doc/crossings.md
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := vco pfdcp buffer divider dtc

crossings: $(SETUP)
	mkdir -p $(BUILD)/crossings
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $$corner"; \
		$(PYTHON) benches/$$bench/bench.py --corner $$corner --dir $(BUILD)/crossings/$${bench}_$$corner \
			> $(BUILD)/crossings/$${bench}_$$corner.log 2>&1 || failed="$$failed $$bench/$$corner"; \
	done; done; \
	$(PYTHON) doc/crossings_tables.py --runs $(BUILD)/crossings; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

loop-tt: $(SETUP)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Planted changes in copies of the figure code, recorded in the note "Planted changes in the figure code"
# The copies must lie outside the checkout, so they go to a temporary folder
planted: $(SETUP)
	mkdir -p $(BUILD)
	work=$$(mktemp -d); $(PYTHON) tests/planted/plant.py --work $$work --table $(BUILD)/planted.md; \
		status=$$?; rm -rf $$work; exit $$status

clean:
	rm -rf $(BUILD)
