# nicfracn build and test

SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists cosim layout model unit test sim crossings loop-behavioural clean

all: netlists cosim

# Modulator libraries for d_cosim
cosim:
	scripts/build_cosim.sh

# Prescaler layout by Magic, with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: layout/prescaler.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/prescaler.tcl >build/layout.log 2>&1 </dev/null \
	  || { tail -20 build/layout.log; exit 1; }
	@grep '^layout:' build/layout.log
	@test -s build/layout/prescaler.gds || { tail -20 build/layout.log; echo "layout: no build/layout/prescaler.gds"; exit 1; }

# Real-number model around the logic, by Verilator
MODEL_SOURCES := model/model_params.sv $(filter-out model/model_params.sv,$(wildcard model/*.sv))
LOGIC_SOURCES ?= $(filter-out rtl/modulator_cosim.sv,$(wildcard rtl/*.sv))
MODEL_DIR ?= build/model
MODEL := $(MODEL_DIR)/Vnicfracn_model_tb

model: $(MODEL)

# Every delay of the model is computed from the parameters file, hence -Wno-ZERODLY
$(MODEL): $(MODEL_SOURCES) $(LOGIC_SOURCES)
	@echo "$(LOGIC_SOURCES)" | grep -q nicfracn_logic.sv || { echo "model: no nicfracn_logic.sv among the logic sources"; exit 1; }
	rm -rf $(MODEL_DIR) && mkdir -p $(MODEL_DIR)
	verilator --binary --timing -O2 --build-jobs 1 --x-initial unique -Wno-WIDTH -Wno-ZERODLY --timescale 1ns/1fs --top-module nicfracn_model_tb \
	  -Mdir $(MODEL_DIR)/obj $(MODEL_SOURCES) $(LOGIC_SOURCES) >$(MODEL_DIR)/build.log 2>&1 \
	  || { tail -20 $(MODEL_DIR)/build.log; exit 1; }
	mv $(MODEL_DIR)/obj/Vnicfracn_model_tb $@

# Unit tests of the measurements and the modulator
unit: cosim
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
test: netlists cosim layout unit
	signoff run signoff/nicfracn.toml
	@echo "== pending"; cat signoff/pending

# Transistor loop at typical
sim: netlists cosim
	signoff sim signoff/nicfracn.toml loop --corner tt

# Crossings of the corners, outside CI
crossings: netlists cosim
	$(PYTHON) scripts/crossings.py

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
