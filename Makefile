SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
CELLS := bias drive_amp array tia peakdet comparator
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

C0 ?= 4.15p
CORNER ?= tt

MODULES := drive array tia peakdet
OSDI := $(patsubst %,build/model/%.osdi,$(MODULES))

.PHONY: all netlist rtl osdi check-corner cal model sweep crossings centring margins noise power plots datasheet test clean

all: netlist rtl osdi

CORNERS = $(shell awk '/^\[\[corner\]\]/ {inside = 1; next} inside && /^name/ {gsub(/[" ]/, ""); sub(/name=/, ""); print; inside = 0}' signoff/readout.limits.toml)

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.xschem.log)"; rm -f $@; exit 1; }

# xschem writes the bit cell into the array's netlist.
build/xschem/array.spice: xschem/array_bit.sch xschem/array_bit.sym

# CALIBRATION AT ONE CORNER
check-corner:
	@if [ -z "$(filter $(CORNER),$(CORNERS))" ] || [ "$(words $(CORNER))" != 1 ]; then \
		echo "make $(MAKECMDGOALS): unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; fi

# Each run goes to a fresh folder, and build/cal/CORNER links to the last run
# that passed, so a failed run leaves the calibration that make plots redraws.
# Runs are never moved, since their decks name their own folder.
cal: check-corner
	@$(MAKE) --no-print-directory all
	@mkdir -p build/cal
	@last=build/cal/$(CORNER); fresh=$(CORNER).a; \
	if [ "$$(readlink $$last)" = "$$fresh" ]; then fresh=$(CORNER).b; fi; \
	rm -rf build/cal/$$fresh; \
	echo "signoff sim -j 1 signoff/readout.toml cal --corner $(CORNER) --samples 0 --at c0=$(C0) --out build/cal/$$fresh"; \
	if signoff sim -j 1 signoff/readout.toml cal --corner $(CORNER) --samples 0 --at c0=$(C0) --out build/cal/$$fresh; then \
		rm -rf $$last; ln -s $$fresh $$last; \
	else \
		echo "make cal: this run did not pass and stays in build/cal/$$fresh; $$last keeps the last good calibration" >&2; exit 1; \
	fi

# MODEL
osdi: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

# The model bench calibrates on transistors for the code, takes the blocks'
# parameters at the corner and compares the detector at resonance.
model: check-corner all
	signoff sim -j 1 signoff/readout.toml model --corner $(CORNER) --out build/model/$(CORNER)

# The model's sweep alone at one C0, with its curve in build/sweep.
sweep: check-corner all
	signoff sim -j 1 signoff/readout.toml sweep --corner $(CORNER) --samples 0 --at c0=$(C0) --out build/sweep/$(CORNER)
	@curve=$$(ls build/sweep/$(CORNER)/spec/sweep/*/sweep.txt 2>/dev/null | head -n 1); \
		[ -n "$$curve" ] || { echo "make sweep: the sweep bench wrote no curve" >&2; exit 1; }; \
		cp "$$curve" build/sweep/sweep.txt; head -n 1 build/sweep/sweep.txt

# SWEEPS OUTSIDE CI
# crossings runs the short benches and the calibration at the range crossings,
# centring the calibration across one array step, margins the calibration
# with the clock moved and the sine pin's impedance, noise the input noise by
# block and power the supply power by block; each writes its doc/ table.
crossings centring margins noise power: all
	tclsh bench/sweeps.tcl $@

# PLOTS
# The calibration plot reruns the deck that make cal leaves, the sweep plot
# draws make sweep's curve, both with gnuplot, and the layout plot draws the
# array's GDS with KLayout.
plots: cal layout sweep
	doc/plots/calibration.sh $(CORNER)
	doc/plots/sweep.sh
	klayout -zz -r doc/plots/array_layout.py

# DATASHEET PLOTS
# The TIA's transimpedance from its block bench's circuit at every corner, and
# det against Rm at tt with the calibrated code, each drawn with gnuplot.
datasheet: all
	rm -rf build/datasheet
	for corner in $(CORNERS); do \
		signoff sim -j 1 signoff/readout.toml transimpedance --corner $$corner --samples 0 --out build/datasheet/transimpedance/$$corner || exit 1; \
	done
	signoff sim -j 1 signoff/readout.toml detector_sweep --corner tt --samples 0 --out build/datasheet/detector
	doc/plots/transimpedance.sh $(CORNERS)
	doc/plots/detector.sh

# PROJECT TESTS
test: all
	tclsh tests/all.tcl

clean:
	rm -rf build

# LOGIC
-include rtl/rtl.mk
-include flow/flow.mk

# ARRAY LAYOUT
include layout/layout.mk
