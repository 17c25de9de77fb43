BUILD ?= build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DEFAULT_GOAL := all

include mk/xschem.mk
include mk/logic.mk

SELECTS := $(patsubst %,$(BUILD)/benches/select_%.inc,full phase backoff all)

.PHONY: all netlists benches spice-current test signoff check clean setup mismatch

all: netlists benches spice-current

benches: $(SELECTS) $(BUILD)/decoder_cosim.inc

$(BUILD)/benches/select_%.inc: tools/make_selects.py octant/mapping.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/make_selects.py $* $@

# GENERATED NETLISTS
# The array, top level and bench instance are committed; this only checks they are current.
spice-current:
	$(PYTHON) tools/make_array.py --check

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf $(BUILD)

# LONGER SWEEPS
# Outside CI. Each writes a record under results/, failures too.
mismatch: all
	$(PYTHON) tools/mismatch.py --samples 50

# SET-UP
# The EDA tools (ngspice, xschem, Icarus, signoff) come with the machine; setup checks that they
# are there and installs the Python packages that the measurements and tests import.
TOOLS := ngspice xschem iverilog vvp signoff
setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@command -v make >/dev/null
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
