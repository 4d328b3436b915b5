# =============================================================================
# model.mk  channel model parameters and records
# =============================================================================

MODEL_SIM     := build/signoff/alpen_beam.sim.model/spec/model
MODEL_SOURCES := rtl/cal_ctrl.sv model/alpen_beam_model.sv

.PHONY: model-parameters model-power model-bias

# Each corner's block runs write the parameters that the logic bench reads.
model-parameters: all
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; \
	  cp $(MODEL_SIM)/$$corner/model.params model/corners/$$corner.params; \
	done

# charge per period over the eight skip levels, 240 periods each
model-power: all
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  $(IVERILOG) -g2012 -s model_bench_tb -Pmodel_bench_tb.PARAMETER_FILE='"model/corners/'$$corner'.params"' \
	    -o build/model/power_$$corner.vvp $(MODEL_SOURCES) tb/model_bench_tb.sv || exit 1; \
	  echo "---- $$corner"; $(VVP) -n build/model/power_$$corner.vvp | tee build/model/power_$$corner.log; \
	done

# calibration over ibias from 8 to 12 uA
model-bias: all
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  $(IVERILOG) -g2012 -s model_bias_tb -Pmodel_bias_tb.PARAMETER_FILE='"model/corners/'$$corner'.params"' \
	    -o build/model/bias_$$corner.vvp $(MODEL_SOURCES) tb/model_bias_tb.sv || exit 1; \
	  echo "---- $$corner"; $(VVP) -n build/model/bias_$$corner.vvp | tee build/model/bias_$$corner.log; \
	done
