.PHONY: flow

# STOCK OPENROAD FLOW
flow:
	tclsh flow/run.tcl build/flow
