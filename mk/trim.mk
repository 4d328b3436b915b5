# =============================================================================
# trim.mk  trim bench statistics and crossings, outside CI
# =============================================================================

TRIM_BUILD   := build/trim
TRIM_SAMPLES ?= 30
TRIM_JOBS    ?= 2

.PHONY: trim-sigma trim-crossings

# about 31 runs of 1 to 2 CPU-minutes
# A row missed by a sample leaves signoff sim with a failure, which must not
# hide the statistics; a missing or garbled log still stops trim_sigma.py.
trim-sigma:
	mkdir -p $(TRIM_BUILD)
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) -j $(TRIM_JOBS) \
	  --out $(TRIM_BUILD)/sigma
	$(PYTHON) benches/trim_sigma.py $(TRIM_SAMPLES) $(TRIM_BUILD)/trim_sigma.txt \
	  $(TRIM_BUILD)/sigma/spec/trim/tt_sample_*/run.log

# crossings of the trim range, then ibias within its 5 % at the crossings
# and at the locked extremes (24 runs, each about 2.5 minutes of wall time here)
trim-crossings:
	mkdir -p $(TRIM_BUILD)
	$(SIGNOFF) sim $(CROSSINGS) trim --corner ff_wcs_hot,ss_bcs_cold,sf_typ,fs_typ --samples 0 \
	  -j $(TRIM_JOBS) --out $(TRIM_BUILD)/crossings
	$(SIGNOFF) sim $(CROSSINGS) trim --corner ff_wcs_hot,ss_bcs_cold,sf_typ,fs_typ,ff_hot,ss_cold \
	  --at ibias_ua=9.5,10.5 --samples 0 -j $(TRIM_JOBS) --out $(TRIM_BUILD)/bias

# -----------------------------------------------------------------------------
# Tap error by tap, for the datasheet
# -----------------------------------------------------------------------------

TAPS_BUILD  := build/taps
TAP_CORNERS := tt ss_cold ff_hot
TAP_LOGS    := $(foreach corner,$(TAP_CORNERS),$(TAPS_BUILD)/$(corner).log)

.PHONY: tap-plot

# one nominal run a corner; make -j3 tap-plot runs them at once
tap-plot: $(TAP_LOGS)
	$(PYTHON) doc/plot_taps.py doc/tap_error.png \
	  $(foreach corner,$(TAP_CORNERS),$(corner)=$(TAPS_BUILD)/$(corner)/spec/trim/$(corner)_ibias_ua_10.0/run.log)

# --samples 0 drops the mismatch rows and --at ibias_ua=10 folds the
# false-lock rows' 8 and 12 uA into the one run at 10 uA.
$(TAPS_BUILD)/%.log: benches/trim.spice build/extracted/dtc_core_merged.spice
	mkdir -p $(TAPS_BUILD)
	$(CPU_TIME) $(SIGNOFF) sim $(CONFIG) trim --corner $* --samples 0 --at ibias_ua=10 -j 1 \
	  --out $(TAPS_BUILD)/$* > $@.part 2>&1
	mv $@.part $@
