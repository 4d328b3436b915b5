# =============================================================================
# Makefile  build, test and sign-off of alpen-beam
# =============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CPU_TIME ?= /usr/bin/time -f '%U s user, %S s system'
CONFIG   := signoff/alpen_beam.toml
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

.PHONY: all check check-python channel-typ channel-accuracy model-typ signoff clean

all: rtl

include $(wildcard mk/*.mk)

# Python packages that the scripts import, installed once
PIP := $(PYTHON) -m pip install -q

build/python-test.stamp:
	mkdir -p build
	$(PIP) pytest numpy klayout
	touch $@

build/python-plot.stamp:
	mkdir -p build
	$(PIP) numpy matplotlib
	touch $@

# tests
check: all check-python check-logic check-latchup

check-python: build/python-test.stamp
	$(PYTHON) -m pytest -q tests

# channel model at typical, a quick look before the channel itself
model-typ: all
	mkdir -p build/model
	$(IVERILOG) -g2012 -s model_bench_tb -Pmodel_bench_tb.PARAMETER_FILE='"model/corners/tt.params"' \
	  -o build/model/typ.vvp rtl/cal_ctrl.sv model/alpen_beam_model.sv tb/model_bench_tb.sv
	$(VVP) -n build/model/typ.vvp

# channel at typical, with its waveform plot
channel-typ: all build/python-plot.stamp model-typ
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at skip_level=4
	$(PYTHON) doc/plot_channel.py build/signoff/alpen_beam.sim.channel/spec/channel/tt_skip_level_4.0 \
	  doc/channel_tt.png

# channel at typical with the step limit and tolerances halved, outside CI
channel-accuracy: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at skip_level=4 --at accuracy=2 \
	  --out build/signoff/channel_accuracy

# sign-off of every configuration
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
