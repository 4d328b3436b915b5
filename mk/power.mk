# =============================================================================
# power.mk  power curve, its settling runs and the supply sweep, outside CI
# =============================================================================

POWER_BUILD := build/signoff

.PHONY: power-typ power-settle supply-sweep

# power bench at tt, then doc/power.png
power-typ: all
	$(SIGNOFF) sim $(CONFIG) power --corner tt -j 1 --out $(POWER_BUILD)/power_tt
	$(PYTHON) doc/plot_power.py $(POWER_BUILD)/power_tt/spec/power/tt/command.log doc/power.png

# the same with four more periods of lead-in, with the step limit halved, and
# with the earlier gear at reltol 1e-3
power-settle: all
	$(SIGNOFF) sim $(CONFIG) power --corner tt -j 1 --at history_periods=11 \
	  --out $(POWER_BUILD)/power_history
	$(SIGNOFF) sim $(CONFIG) power --corner tt -j 1 --at step_ns=1.25 \
	  --out $(POWER_BUILD)/power_step
	$(SIGNOFF) sim $(CONFIG) power --corner tt -j 1 --at gear=1 --at reltol=1e-3 \
	  --out $(POWER_BUILD)/power_gear

# shared decoupling and supply around the requirement, ff at 0 C
supply-sweep: all
	$(SIGNOFF) sim $(CONFIG) supply --corner ff_hot -j 2 --at temp=0 --at vddh=3.6,3.3 \
	  --at c_shared=1f --at esr_shared=1m --out $(POWER_BUILD)/supply_none
	$(SIGNOFF) sim $(CONFIG) supply --corner ff_hot -j 2 --at temp=0 --at vddh=3.3 \
	  --at c_shared=50p,100p,200p,500p --at esr_shared=0.5,1,2 --out $(POWER_BUILD)/supply_sweep
	$(SIGNOFF) sim $(CONFIG) supply --corner ff_hot -j 2 --at temp=0 --at vddh=3.3 \
	  --at c_shared=200p --at esr_shared=0,0.1 --out $(POWER_BUILD)/supply_low_esr
	$(SIGNOFF) sim $(CONFIG) supply --corner ff_hot -j 2 --at temp=0 --at vddh=3.2,3.4 \
	  --at esr_shared=0,1 --out $(POWER_BUILD)/supply_tolerance
