# =============================================================================
# layout.mk  Magic layout of dtc_core and its plot
# =============================================================================

MAGIC         ?= magic
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE    ?= python3
LAYOUT_BUILD  := build/layout

.PHONY: layout layout-plot

all: layout

layout: $(LAYOUT_BUILD)/dtc_core.gds

# Magic writes the top cell and every generated device into the current
# folder, so it runs inside the build folder.
$(LAYOUT_BUILD)/dtc_core.gds: layout/dtc_core.tcl
	rm -rf $(LAYOUT_BUILD) && mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(CURDIR)/layout/dtc_core.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $@

# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

layout-plot: doc/dtc_core_layout.png

doc/dtc_core_layout.png: $(LAYOUT_BUILD)/dtc_core.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@ 1600
