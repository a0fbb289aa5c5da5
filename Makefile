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
BENCHES    := top dll loop drivers startup
DESIGN     := pulse dac peak delay_line start
CASES      := signoff/wetpulse_cases.toml
export PDK := ihp-sg13g2

.PHONY: all netlists rtl codes crossings start_band top_band test ci clean $(BENCHES) $(DESIGN)

all: netlists rtl

# Netlists from the schematics
netlists: $(NETLISTS)

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(NETLIST)) $< > $(NETLIST)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(NETLIST)/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $<"; grep 'IS MISSING' $@; rm -f $@; exit 1; }

# Logic: the d_cosim image of dll_control and its self-checking bench
RTL        := $(BUILD)/rtl

rtl: $(RTL)/dll_control.vvp $(RTL)/dll_control_tb.vvp
	vvp -n $(RTL)/dll_control_tb.vvp | tee $(RTL)/dll_control_tb.log
	@grep -q '^failures = 0$$' $(RTL)/dll_control_tb.log

$(RTL)/dll_control.vvp: rtl/dll_control.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

$(RTL)/dll_control_tb.vvp: rtl/dll_control.sv rtl/dll_control_tb.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $^

# One bench at one corner
$(BENCHES): netlists rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Design benches of the project's own configuration
$(DESIGN): netlists rtl
	signoff sim $(CASES) $@ --corner $(CORNER)

# Recorded code sweep of the pulse bench, read by the top bench
codes: netlists
	python3 benches/code_sweep.py

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS  := slow_hot,fast_cold_low,fast_wcs,slow_bcs
JOBS       ?= $(shell nproc)

crossings: netlists rtl
	signoff sim crossings/wetpulse_crossings.toml dac peak drivers startup pulse delay_line loop dll \
	    --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings
	@cat $(BUILD)/crossings/spec/table.md

# Start bench over the whole tone period in 25 ps steps, outside CI
START_BAND := $(shell seq -s, 0 25 1075)

start_band: netlists rtl
	signoff sim $(CASES) start --corner typical --at clock_phase_ps=$(START_BAND) -j $(JOBS) --out $(BUILD)/start_band
	@cat $(BUILD)/start_band/spec/table.md

# Top bench at tone-to-clock phases beyond those of CI, outside CI
TOP_BAND := 100,200,300,400,500,600,700,800,900,1000

top_band: netlists rtl
	signoff sim $(CASES) top --corner typical --at clock_phase_ps=$(TOP_BAND) -j $(JOBS) --out $(BUILD)/top_band
	@cat $(BUILD)/top_band/spec/table.md

test:
	python3 -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf $(BUILD)
