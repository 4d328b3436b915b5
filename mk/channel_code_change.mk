# =============================================================================
# channel_code_change.mk  channel with a code change just after tap 0 rises
# =============================================================================

.PHONY: channel-code-change

CHANGE_BUILD := build/signoff/channel_code_change

# The pins of the change to code 7 ramp over 5 ns and cross half vdd 1.5 ns
# after the tap 0 edge of period 60 at tt (tap 0 lags ref by 30.75 ns after
# calibration), with en low since period 54. The carrier then drops low for
# 1.85 ns, a whole pulse; each 0.1 ns taken off CHANGE_DELAY moves the
# change 0.1 ns closer to the edge. At 92.05 and 91.85 ns (0.31 and 0.11 ns
# after the edge) the carrier stayed whole. Not part of CI.
CHANGE_DELAY := 93.25e-9

channel-code-change: all
	$(CPU_TIME) $(SIGNOFF) sim $(CONFIG) channel --corner tt --at skip_level=4 \
	  --at change_delay=$(CHANGE_DELAY) --out $(CHANGE_BUILD)
	for run in $(CHANGE_BUILD)/spec/channel/*/; do \
	  $(PYTHON) benches/channel_change_post.py $$run || exit 1; done
