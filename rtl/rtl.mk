IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/sar_cal.sv

.PHONY: rtl logic logic_reset

# CO-SIMULATION IMAGE
rtl: $(RTL_BUILD)/sar_cosim.vvp

$(RTL_BUILD)/sar_cosim.vvp: rtl/sar_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s sar_cosim -o $@ rtl/sar_cosim.sv $(RTL_SOURCES)

# ICARUS BENCHES
$(RTL_BUILD)/%_tb.vvp: bench/%_tb.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	@$(IVERILOG) -g2012 -s $*_tb -o $@ $< $(RTL_SOURCES)

logic: $(RTL_BUILD)/logic_tb.vvp
	@$(VVP) -n $<

logic_reset: $(RTL_BUILD)/logic_reset_tb.vvp
	@$(VVP) -n $<
