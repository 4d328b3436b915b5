# =============================================================================
# channel_gates.mk  channel at typical with cal_ctrl as kit cells
# =============================================================================

GATES_BUILD := build/channel_gates
KIT_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
KIT_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: channel-gates

# The synthesised subcircuit is renamed so that a wrapper with the channel's
# pin names can stand in for the d_cosim one.
$(GATES_BUILD)/cal_ctrl_gates.spice: build/cal_ctrl/cal_ctrl_syn.spice
	mkdir -p $(GATES_BUILD)
	sed -E 's/^\.SUBCKT cal_ctrl /.SUBCKT cal_ctrl_syn /I' $< > $@
	printf '%s\n' \
	  '.subckt cal_ctrl ref rst_n en dec late trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7' \
	  '+ cal_done fire_en vdd vss' \
	  'xlogic ref rst_n en dec late trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7' \
	  '+ cal_done fire_en vdd vss cal_ctrl_syn' \
	  '.ends cal_ctrl' >> $@

$(GATES_BUILD)/run.sp: $(GATES_BUILD)/cal_ctrl_gates.spice benches/channel.spice cells/alpen_beam.spice
	sed 's#^\.include cal_ctrl\.spice#.include cal_ctrl_gates.spice#' cells/alpen_beam.spice \
	  > $(GATES_BUILD)/alpen_beam.spice
	sed -e 's#^\.include \.\./cells/alpen_beam\.spice#.include alpen_beam.spice#' \
	    benches/channel.spice > $(GATES_BUILD)/channel.spice
	sed 's#$$PDK_ROOT/$$PDK#$(PDK_ROOT)/ihp-sg13g2#g' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $(GATES_BUILD)/.spiceinit
	printf '%s\n' \
	  '* channel at tt, cal_ctrl as kit cells' \
	  '.lib $(KIT_MODELS)/cornerMOSlv.lib mos_tt' \
	  '.lib $(KIT_MODELS)/cornerMOShv.lib mos_tt' \
	  '.lib $(KIT_MODELS)/cornerRES.lib res_typ' \
	  '.lib $(KIT_MODELS)/cornerCAP.lib cap_typ' \
	  '.lib $(KIT_MODELS)/cornerHBT.lib hbt_typ' \
	  '.lib $(KIT_MODELS)/cornerDIO.lib dio_tt' \
	  '.include $(KIT_CELLS)' \
	  '.option seed=1 method=gear' \
	  '.temp 27' \
	  '.param vdd=1.2 vddh=3.3' \
	  $(foreach cell,dtc_core tap_mux phase_detector skip_gen gate_driver hbridge,'.include $(CURDIR)/cells/$(cell).spice') \
	  '.include channel.spice' \
	  '.end' > $@

# not part of CI: about three times the devices of the d_cosim channel
channel-gates: $(GATES_BUILD)/run.sp
	cd $(GATES_BUILD) && /usr/bin/time -f 'cpu_seconds = %U' -o cpu.txt ngspice -b run.sp > run.log 2>&1
	cat $(GATES_BUILD)/cpu.txt
	$(PYTHON) benches/channel_post.py $(GATES_BUILD)
