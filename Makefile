# dhomax build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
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

# drawn core: Magic with the kit's generators, then EXTBlock over the resistors
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
all: layout

layout: build/layout/dhomax_core.gds

build/layout/dhomax_core.gds: layout/dhomax_core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dhomax_core.tcl \
	  < /dev/null > dhomax_core.log 2>&1 || { cat dhomax_core.log; exit 1; }
	@test -s $@ || { cat build/layout/dhomax_core.log; echo "Magic wrote no $@"; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

layout-png: doc/dhomax_core_layout.png doc/dhomax_core_placement.rst

doc/dhomax_core_layout.png: build/layout/dhomax_core.gds layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@

# the layout script writes its placement table beside the GDS
doc/dhomax_core_placement.rst: build/layout/dhomax_core.gds
	cp build/layout/dhomax_core_placement.rst $@

# short benches at the crossings, outside CI, recorded in doc/crossings.rst
CROSSINGS := ss_cold ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_bcs ff_wcs shifter
CROSSING_BENCHES := step loop psrr trim
CROSSING_JOBS ?= 3
# written beside the record first, so that it names a commit without itself changed
CROSSINGS_REPORT = tclsh crossings/report.tcl -tie build/crossings_tie build/crossings $(CROSSINGS) \
	> build/crossings.rst && mv build/crossings.rst doc/crossings.rst

.PHONY: crossings crossings-tie
# One signoff run a corner, so that each corner gets its own verdicts, and the
# pretrim bench apart on the fewest mismatch samples that signoff runs (two),
# because a run with samples repeats every bench on them. The report is
# written whatever the verdicts, and a run that failed fails the target.
crossings: all
	@mkdir -p build/crossings
	status=0; \
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_JOBS) -I CORNER sh -c \
	  'signoff sim crossings/dhomax_crossings.toml $(CROSSING_BENCHES) --corner CORNER --samples 0 -j 1 \
	   --out build/crossings/CORNER > build/crossings/CORNER.log 2>&1 || failed=1; \
	   signoff sim crossings/dhomax_crossings.toml pretrim --corner CORNER --samples 2 -j 1 \
	   --out build/crossings/CORNER-pretrim > build/crossings/CORNER-pretrim.log 2>&1 || failed=1; \
	   exit $${failed:-0}' || status=1; \
	$(CROSSINGS_REPORT) || status=1; \
	exit $$status

# the tie bench on both mismatch seeds; it calibrates first, so each run is long
crossings-tie: all
	status=0; \
	signoff sim crossings/dhomax_crossings.toml tie --corner tt,slow,fast --samples 2 -j $(CROSSING_JOBS) \
	  --out build/crossings_tie > build/crossings_tie.log 2>&1 || status=1; \
	$(CROSSINGS_REPORT) || status=1; \
	exit $$status

# LU.b and wide-metal spacing on the drawn core, measured by the project's own script
.PHONY: rules
rules: layout
	tclsh scripts/rules.tcl build/layout/dhomax_core.gds dhomax_core

# gate and branch-node coupling of the core, on the netlist that `make check` extracts;
# COUPLING_RST=FILE also writes the tables for the documents
.PHONY: coupling
coupling:
	tclsh scripts/coupling.tcl $(if $(COUPLING_RST),-rst $(COUPLING_RST)) build/signoff/dhomax_core/netlists/dhomax_core.spice

# the Verilog-A model, the sequencer's bench around it, and the sequencer's flow
include model/model.mk
include benches/sequencer/sequencer.mk
include flow/flow.mk

# records outside CI for the datasheet, and its plots
include benches/handover/handover.mk
include benches/noise/noise.mk
include doc/plots/plots.mk
