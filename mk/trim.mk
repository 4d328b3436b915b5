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
