# Conversion logic: Icarus builds, the smoke testbench, the self-checking bench and its activity run,
# the macro's behavioural view, run from the project root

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

# behavioural view of the macro for SoC simulation, from the committed typical trim; rerun after make trim
.PHONY: analog-view

analog-view:
	$(PYTHON) -m tsense.behavioural --output rtl/tsense_analog.v

# metastability of the clock_gate latch on the kit's cell netlists at typical (tt, 25 C, 1.2 V) and
# slow (ss, 125 C, 1.08 V), figures in build/gate_latch/<corner>/figures.txt
# runt is the Liberty min_pulse_width (high) of the sg13g2_dfrbpq_1 CLK pin at the gated clock's slew.
NGSPICE ?= ngspice
GATE_LATCH_BUILD := build/gate_latch
GATE_LATCH_MOS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib

.PHONY: gate-latch

gate-latch:
	@for corner in "typical tt 25 1.2 0.105n" "slow ss 125 1.08 0.175n"; do \
	  set -- $$corner; mkdir -p $(GATE_LATCH_BUILD)/$$1; \
	  printf '.lib %s mos_%s\n.temp %s\n.param vdd=%s runt=%s\n' "$(GATE_LATCH_MOS)" $$2 $$3 $$4 $$5 \
	    > $(GATE_LATCH_BUILD)/$$1/corner.inc; \
	  echo "gate_latch $$1"; \
	  (cd $(GATE_LATCH_BUILD)/$$1 && OMP_NUM_THREADS=1 $(NGSPICE) -b $(CURDIR)/benches/gate_latch.sp > run.log 2>&1 \
	    && grep -q '^runt_window_falling = ' figures.txt) || { tail -20 $(GATE_LATCH_BUILD)/$$1/run.log; exit 1; }; \
	  cat $(GATE_LATCH_BUILD)/$$1/figures.txt; \
	done
