# nicfracn build and test

SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists cosim unit test sim loop-behavioural clean

all: netlists cosim

# Modulator libraries for d_cosim
cosim:
	scripts/build_cosim.sh

# Unit tests of the measurements and the modulator
unit: cosim
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
test: netlists cosim unit
	signoff run signoff/nicfracn.toml
	@echo "== pending"; cat signoff/pending

# Transistor loop at typical
sim: netlists cosim
	signoff sim signoff/nicfracn.toml loop --corner tt

# Netlist leaf schematics
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

clean:
	rm -rf build

# Behavioural divider for loop development
build/cosim/divider_modulator.so: benches/behavioural/divider_modulator.sv rtl/mash111.sv
	rm -rf build/cosim/divider_modulator && mkdir -p build/cosim/divider_modulator
	cd build/cosim/divider_modulator && ngspice vlnggen -- --top-module divider_modulator $(abspath $^) >build.log 2>&1 </dev/null
	mv build/cosim/divider_modulator/.so $@

# Loop on behavioural blocks, for development
loop-behavioural: build/cosim/divider_modulator.so
	scripts/loop_behavioural.sh
