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
