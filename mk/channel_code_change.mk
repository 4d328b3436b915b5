# =============================================================================
# channel_code_change.mk  channel with a code change just after tap 0 rises
# =============================================================================

.PHONY: channel-code-change

CHANGE_BUILD := build/signoff/channel_code_change

# Tap 0 lags ref by one step (31.25 ns) at lock, so the change to code 7,
# whose pins ramp over 5 ns, is centred about 1 ns after the tap 0 edge of
# period 60, with en low since period 54. Not part of CI.
CHANGE_DELAY := 93.25e-9

channel-code-change: all
	$(CPU_TIME) $(SIGNOFF) sim $(CONFIG) channel --corner tt --at skip_level=4 \
	  --at change_delay=$(CHANGE_DELAY) --out $(CHANGE_BUILD)
	for run in $(CHANGE_BUILD)/spec/channel/*/; do \
	  $(PYTHON) benches/channel_change_post.py $$run || exit 1; done
