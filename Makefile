# ------------------------------------------------------------------------------
# Makefile : netlists, benches, tests and CI
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
CONFIG     := signoff/wetpulse.toml
CORNER     ?= typical
BUILD      := build
NETLIST    := $(BUILD)/netlist
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))
BENCHES    := pulse top dll loop drivers startup
export PDK := ihp-sg13g2

.PHONY: all netlists test ci clean $(BENCHES)

all: netlists

# Netlists from the schematics
netlists: $(NETLISTS)

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(NETLIST)) $< > $(NETLIST)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(NETLIST)/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $<"; grep 'IS MISSING' $@; rm -f $@; exit 1; }

# One bench at one corner
$(BENCHES): netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf $(BUILD)
