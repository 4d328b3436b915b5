# =============================================================================
# flow.mk  cal_ctrl through the OpenROAD flow to GDS
# =============================================================================

FLOW_HOME    ?= /opt/orfs/flow
FLOW_BUILD   := build/flow
FLOW_CORES   ?= 1
FLOW_CONFIG  := $(abspath flow/cal_ctrl.mk)
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/cal_ctrl/base
FLOW_REPORTS := $(FLOW_BUILD)/reports/ihp-sg13g2/cal_ctrl/base

.PHONY: flow flow-drc flow-logic

# -----------------------------------------------------------------------------
# Flow and DRC
# -----------------------------------------------------------------------------

# Every run starts from an empty work folder, so that no stage of an earlier
# run is taken over.
flow:
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	cd $(FLOW_BUILD) && /usr/bin/time -f 'user %U sys %S elapsed %e' -o flow.time \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(abspath $(FLOW_BUILD)) \
	  NUM_CORES=$(FLOW_CORES) finish > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	@cat $(FLOW_BUILD)/flow.time

# KLayout's minimal deck on the final GDS, after make flow
flow-drc:
	@test -f $(FLOW_RESULTS)/6_final.gds || { echo "run make flow first"; exit 1; }
	cd $(FLOW_BUILD) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(abspath $(FLOW_BUILD)) \
	  NUM_CORES=$(FLOW_CORES) drc > drc.log 2>&1 || { tail -40 drc.log; exit 1; }
	grep -o "<category>[^<]*</category>" $(FLOW_REPORTS)/6_drc.lyrdb | sort | uniq -c

# -----------------------------------------------------------------------------
# Icarus benches on the routed netlist
# -----------------------------------------------------------------------------

ROUTED_MODELS  := build/cal_ctrl/sg13g2_stdcell.v build/cal_ctrl/timescale.v
ROUTED_SOURCES  = build/cal_ctrl/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
                  build/cal_ctrl/timescale.v $(FLOW_RESULTS)/6_final.v

# Run after make flow; it does not start the flow itself.
flow-logic: $(ROUTED_MODELS)
	@test -f $(FLOW_RESULTS)/6_final.v || { echo "run make flow first"; exit 1; }
	$(IVERILOG) -g2012 -s cal_ctrl_tb -o $(FLOW_BUILD)/tb_routed.vvp \
	  $(ROUTED_SOURCES) tb/cal_ctrl_tb.sv
	$(IVERILOG) -g2012 -s cal_ctrl_reset_tb -o $(FLOW_BUILD)/reset_routed.vvp \
	  $(ROUTED_SOURCES) tb/cal_ctrl_reset_tb.sv
	@status=0; for bench in tb_routed reset_routed; do \
	  echo "---- $$bench"; \
	  $(VVP) -n $(FLOW_BUILD)/$$bench.vvp > $(FLOW_BUILD)/$$bench.log 2>&1 || status=1; \
	  grep -E '^(FAIL|unknown output|failures|unknown_outputs) ' $(FLOW_BUILD)/$$bench.log || status=1; \
	  grep -qE '^(failures|unknown_outputs) = 0$$' $(FLOW_BUILD)/$$bench.log || status=1; \
	done; exit $$status
