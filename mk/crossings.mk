# =============================================================================
# crossings.mk  shortest benches at the crossings, outside CI
# =============================================================================

CROSSINGS        := benches/crossings.toml
CROSSINGS_BUILD  := build/crossings

# bench:corner pairs; trim and line pairs are added where those benches live
CROSSING_RUNS += driver:ss_shifter driver:sf_shifter
CROSSING_RUNS += driver:ff_fast driver:sf_fast driver:fs_fast driver:ss_slow
CROSSING_RUNS += bridge:ss_slow
CROSSING_RUNS += driver_powerup:ss_cold driver_powerup:ff_hot

.PHONY: crossings

# Each pair writes its own log; make -jN runs N of them at once.
crossings: all $(foreach run,$(CROSSING_RUNS),$(CROSSINGS_BUILD)/$(subst :,.,$(run)).log)
	@for log in $(foreach run,$(CROSSING_RUNS),$(CROSSINGS_BUILD)/$(subst :,.,$(run)).log); do \
	  echo "---- $$log"; grep -vE '^(Not a sign-off|$$)' $$log; done

$(CROSSINGS_BUILD)/%.log:
	mkdir -p $(CROSSINGS_BUILD)
	$(SIGNOFF) sim $(CROSSINGS) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out $(CROSSINGS_BUILD)/$* > $@.part 2>&1
	mv $@.part $@

# -----------------------------------------------------------------------------
# Trim range for the datasheet
# -----------------------------------------------------------------------------

RANGE_BUILD   := build/range
RANGE_CORNERS := tt ss_cold ff_hot ff_wcs_hot ss_bcs_cold sf_typ fs_typ
RANGE_LOGS    := $(foreach corner,$(RANGE_CORNERS),$(RANGE_BUILD)/$(corner).log)

.PHONY: trim-range

# one run a corner; make -j3 trim-range runs three at once
trim-range: $(RANGE_LOGS)
	@for corner in $(RANGE_CORNERS); do \
	  echo "---- $$corner, $$(tail -1 $(RANGE_BUILD)/$$corner.log)"; \
	  grep -E '^delay_code[0-9]+_ns' $(RANGE_BUILD)/$$corner/spec/trim_range/$$corner/run.log \
	  || exit 1; done

$(RANGE_BUILD)/%.log: benches/trim_range.spice build/extracted/dtc_core_merged.spice
	mkdir -p $(RANGE_BUILD)
	$(CPU_TIME) $(SIGNOFF) sim $(CROSSINGS) trim_range --corner $* -j 1 \
	  --out $(RANGE_BUILD)/$* > $@.part 2>&1
	mv $@.part $@
