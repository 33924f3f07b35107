# Conversion logic: Icarus builds, the smoke testbench, the self-checking bench and its activity run,
# run from the project root

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/tsense_ctrl.sv
RTL_SMOKE_SOURCES := tests/rtl/tsense_ctrl_tb.sv
RTL_CHECK_SOURCES := benches/rtl/tsense_ctrl_check.sv

.PHONY: rtl rtl-smoke rtl-check rtl-activity

# tsense_ctrl.vvp is what d_cosim loads in the whole-circuit benches
rtl: $(RTL_BUILD)/tsense_ctrl.vvp

$(RTL_BUILD)/tsense_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tsense_ctrl -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/tsense_ctrl_tb.vvp: $(RTL_SOURCES) $(RTL_SMOKE_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tsense_ctrl_tb -o $@ $(RTL_SOURCES) $(RTL_SMOKE_SOURCES)

$(RTL_BUILD)/tsense_ctrl_check.vvp: $(RTL_SOURCES) $(RTL_CHECK_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tsense_ctrl_check -o $@ $(RTL_SOURCES) $(RTL_CHECK_SOURCES)

# vvp exits non-zero on $fatal, so a failed check fails the target
rtl-smoke: $(RTL_BUILD)/tsense_ctrl_tb.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tsense_ctrl_tb.log; status=$$?; cat $(RTL_BUILD)/tsense_ctrl_tb.log; exit $$status

# the self-checking bench and the reset test, as the sign-off runs them; logs in build/rtl/bench
rtl-check:
	$(PYTHON) -m tsense.rtl_bench

# switching activity of one typical conversion for the power pass, at the 25 C ring frequencies
rtl-activity: $(RTL_BUILD)/tsense_ctrl_check.vvp
	$(VVP) -n $< +activity +vcd=$(RTL_BUILD)/activity.vcd +ptat_mhz=66.3 +flat_mhz=63.1 +window=12500
