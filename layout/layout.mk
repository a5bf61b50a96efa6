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
# The readout's benches simulate the merged extraction, which signoff/readout.toml names.
merged: build/extracted/array_merged.spice

build/extracted/array_merged.spice: build/layout/array.gds build/xschem/array.spice layout/merge.tcl
	signoff extract signoff/array.toml array
	tclsh layout/merge.tcl build/extracted/array.spice $@

pex: merged
	@$(MAKE) --no-print-directory cal

# Every calibration simulates the drawn array.
cal model sweep: merged
