# =============================================================================
# layout.mk  Magic layout of dtc_core and its plot
# =============================================================================

MAGIC         ?= magic
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE    ?= python3
LAYOUT_BUILD  := build/layout

.PHONY: layout layout-plot check-latchup

all: layout

layout: $(LAYOUT_BUILD)/dtc_core.gds build/extracted/dtc_core_merged.spice

# Magic writes the top cell and every generated device into the current
# folder, so it runs inside the build folder.
$(LAYOUT_BUILD)/dtc_core.gds: layout/dtc_core.tcl
	rm -rf $(LAYOUT_BUILD) && mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(CURDIR)/layout/dtc_core.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $@

# Magic's extraction holds every drawn unit (about 1,090 devices). The benches
# of the channel configuration simulate this copy, in which the units of each
# bit, of the base and of the reference are one device each.
build/extracted/dtc_core_merged.spice: $(LAYOUT_BUILD)/dtc_core.gds layout/merge_parallel.py
	$(SIGNOFF) extract signoff/dtc_core.toml dtc_core
	$(PYTHON) layout/merge_parallel.py build/extracted/dtc_core.spice $@

# The kit's latch-up rules LU.a and LU.b read for each part of a device:
# the kit's deck, which signoff runs, passes a device when any of it lies
# within 20 um of a tie.
check-latchup: $(LAYOUT_BUILD)/dtc_core.gds layout/latchup.py build/python-test.stamp
	$(PYTHON) layout/latchup.py $< dtc_core

# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

layout-plot: doc/dtc_core_layout.png

doc/dtc_core_layout.png: $(LAYOUT_BUILD)/dtc_core.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@ 1600
