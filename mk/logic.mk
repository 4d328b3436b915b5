# =============================================================================
# logic.mk  cal_ctrl synthesis, cosimulation image and Icarus benches
# =============================================================================

IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys
CELL_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_BUILD   := build/cal_ctrl

.PHONY: rtl check-logic

MODEL_CORNERS := tt ss_cold ff_hot

rtl: $(LOGIC_BUILD)/cal_ctrl_syn.v $(LOGIC_BUILD)/cal_ctrl_syn.spice $(LOGIC_BUILD)/cal_ctrl.vvp \
     $(MODEL_CORNERS:%=$(LOGIC_BUILD)/model_%.vvp)

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

$(LOGIC_BUILD)/cal_ctrl_syn.v $(LOGIC_BUILD)/cal_ctrl_syn.spice &: rtl/cal_ctrl.sv flow/synth_cal_ctrl.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c flow/synth_cal_ctrl.tcl

# Icarus rejects the kit models' ifnone paths, which carry zero delays only.
$(LOGIC_BUILD)/sg13g2_stdcell.v: $(CELL_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(LOGIC_BUILD)
	sed -E '/^\s*ifnone\s*$$/{N;d}' $< > $@

$(LOGIC_BUILD)/timescale.v:
	mkdir -p $(LOGIC_BUILD)
	echo '`timescale 1ns / 1ps' > $@

NETLIST_SOURCES := $(LOGIC_BUILD)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
                   $(LOGIC_BUILD)/timescale.v $(LOGIC_BUILD)/cal_ctrl_syn.v

# netlist image that d_cosim loads
$(LOGIC_BUILD)/cal_ctrl.vvp: $(NETLIST_SOURCES)
	$(IVERILOG) -g2012 -s cal_ctrl -o $@ $(NETLIST_SOURCES)

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

$(LOGIC_BUILD)/tb_rtl.vvp: rtl/cal_ctrl.sv tb/cal_ctrl_tb.sv
	$(IVERILOG) -g2012 -s cal_ctrl_tb -o $@ $^

$(LOGIC_BUILD)/tb_netlist.vvp: $(NETLIST_SOURCES) tb/cal_ctrl_tb.sv
	$(IVERILOG) -g2012 -s cal_ctrl_tb -o $@ $^

$(LOGIC_BUILD)/reset_rtl.vvp: rtl/cal_ctrl.sv tb/cal_ctrl_reset_tb.sv
	$(IVERILOG) -g2012 -s cal_ctrl_reset_tb -o $@ $^

$(LOGIC_BUILD)/reset_netlist.vvp: $(NETLIST_SOURCES) tb/cal_ctrl_reset_tb.sv
	$(IVERILOG) -g2012 -s cal_ctrl_reset_tb -o $@ $^

# cal_ctrl around the channel model, with each corner's parameters
$(LOGIC_BUILD)/model_%.vvp: rtl/cal_ctrl.sv model/alpen_beam_model.sv tb/cal_ctrl_model_tb.sv model/corners/%.params
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s cal_ctrl_model_tb -Pcal_ctrl_model_tb.PARAMETER_FILE='"model/corners/$*.params"' \
	  -o $@ $(filter %.sv,$^)

LOGIC_BENCHES := tb_rtl tb_netlist reset_rtl reset_netlist $(MODEL_CORNERS:%=model_%)

# Every bench runs even after one fails; the target fails if any did.
check-logic: $(LOGIC_BENCHES:%=$(LOGIC_BUILD)/%.vvp)
	@status=0; for bench in $(LOGIC_BENCHES); do \
	  echo "---- $$bench"; \
	  $(VVP) -n $(LOGIC_BUILD)/$$bench.vvp > $(LOGIC_BUILD)/$$bench.log 2>&1 || status=1; \
	  grep -E '^(FAIL|unknown output|failures|unknown_outputs) ' $(LOGIC_BUILD)/$$bench.log || status=1; \
	  grep -qE '^(failures|unknown_outputs) = 0$$' $(LOGIC_BUILD)/$$bench.log || status=1; \
	done; exit $$status
