# =============================================================================
# skip_gen.mk  skip_gen over a whole LFSR cycle, outside CI
# =============================================================================

SKIP_GEN_BUILD := build/skip_gen

.PHONY: skip-gen-cycle

# about 4 CPU-minutes a corner; -j 2 runs two corners at once
skip-gen-cycle: all
	mkdir -p $(SKIP_GEN_BUILD)
	$(CPU_TIME) $(SIGNOFF) sim $(CROSSINGS) skip_gen_cycle --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(SKIP_GEN_BUILD)/cycle
