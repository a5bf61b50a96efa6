SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
CELLS := bias drive_amp array tia peakdet comparator
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

C0 ?= 4.15p
CORNER ?= tt

.PHONY: all netlist rtl cal test clean

all: netlist rtl

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.xschem.log)"; rm -f $@; exit 1; }

clean:
	rm -rf build

# LOGIC
-include rtl/rtl.mk
