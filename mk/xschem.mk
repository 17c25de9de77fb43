BUILD ?= build
PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(XSCHEM_CELLS))

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS)

# LEAF CELL NETLISTS
# Each run gets an existing ~/.xschem and in-memory undo. Without the folder a run can exit 1
# with no netlist, and runs started within one second can clash on their undo files.
# The console output (kit banner, TCP port notices) is shown only when a run fails.
# xschem writes no parameters on a top-level .subckt line, so the defaults in the symbol
# template (units=1 of octant_slice) are appended to it here.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@ $@.raw $@.log $@.out
	@echo "xschem netlist $@"
	@$(XSCHEM) -n -s -q -x -l $(abspath $@.log) --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F).raw $< > $@.out 2>&1 \
	  || { cat $@.out $@.log 2>/dev/null; exit 1; }
	@params=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' xschem/$*.sym); \
	if sed 's/^\(\.subckt $* .*[^ ]\) *$$/\1'"$$params"'/' $@.raw > $@.tmp \
	  && awk 'NF && !/^\*/ { exit !($$1 == ".subckt" && $$2 == "$*") }' $@.tmp \
	  && grep -q '^\.ends' $@.tmp; then \
	  mv $@.tmp $@ && rm -f $@.raw $@.log $@.out; \
	else \
	  echo "$@.raw: missing, or no .subckt $* at the top, or no .ends"; rm -f $@.tmp; exit 1; \
	fi
