# dhomax build and checks

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
SHELL := /bin/bash

CELLS := dhomax_core dhomax_bias dhomax_calmux dhomax_trimdac dhomax_levelshift dhomax_preamp dhomax_latch dhomax_clockgate
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCH ?= function
CORNER ?= tt
# sign-off runs one single-threaded ngspice a core
JOBS ?= $(shell nproc)

.PHONY: all netlist cosim check sim test clean

all: netlist cosim

# leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem
	rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# sequencer for d_cosim
cosim: build/cosim/dhomax_seq_cosim.vvp

build/cosim/dhomax_seq_cosim.vvp: rtl/dhomax_seq.sv benches/cosim/dhomax_seq_cosim.v
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# sign-off, every configuration
check: all
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# one bench at one corner
sim: all
	signoff sim signoff/dhomax.toml $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
