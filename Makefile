# Ledtrim build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists test signoff phase-halved clean

all: netlists rtl layout

-include mk/*.mk

# Install Python packages and check the tools
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem iverilog signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Netlist every leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test: setup all rtl-test
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: setup all
	@status=0; for config in $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
