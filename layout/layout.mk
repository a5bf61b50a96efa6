MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout lvs merged pex

# ARRAY LAYOUT
layout: build/layout/array.gds

# Magic reports a script error and carries on, so the rule checks for the GDS.
build/layout/array.gds: layout/array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > build/layout/array.log 2>&1
	@if grep -qi 'error' build/layout/array.log || [ ! -s $@ ]; then echo "layout/array.tcl failed (see build/layout/array.log)" >&2; rm -f $@; exit 1; fi

# DRC AND LVS
lvs: layout netlist
	signoff run signoff/array.toml --only drc,lvs

# EXTRACTION
# The readout's benches simulate the merged extraction, which signoff/readout.toml
# names. The second netlist holds the same array without the wiring that Magic
# counts inside each MIM's own plates, measured on lone units.
merged: build/extracted/array_merged.spice

build/layout/mim_overlap.txt: layout/mim_overlap.tcl bench/measure.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_overlap.tcl < /dev/null > build/layout/mim_overlap.log 2>&1
	@if grep -qi 'error' build/layout/mim_overlap.log || [ ! -s $@ ]; then echo "layout/mim_overlap.tcl failed (see build/layout/mim_overlap.log)" >&2; rm -f $@; exit 1; fi

build/extracted/array_merged.spice: build/layout/array.gds build/xschem/array.spice build/layout/mim_overlap.txt layout/merge.tcl
	signoff extract signoff/array.toml array
	tclsh layout/merge.tcl build/extracted/array.spice $@ build/layout/mim_overlap.txt build/extracted/array_no_overlap.spice

pex: merged
	@$(MAKE) --no-print-directory cal

# Every calibration simulates the drawn array.
cal model sweep: merged
