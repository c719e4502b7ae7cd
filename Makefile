# majpdac build, benches and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist seq burst check test clean

all: netlist seq

netlist: $(NETLISTS)

# Netlist from inside xschem/ so that the project's own symbols are found.
# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o ../build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $(notdir $<)
	@test -s $@

clean:
	rm -rf build
