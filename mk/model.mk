# =============================================================================
# model.mk  channel model parameters and records
# =============================================================================

MODEL_SIM     := build/model_sim
MODEL_SOURCES := rtl/cal_ctrl.sv model/alpen_beam_model.sv

.PHONY: model-parameters model-power model-bias $(MODEL_CORNERS:%=model-parameters-%)

# Each corner's block runs write the parameters that the logic bench reads;
# make -j3 runs the three corners at once.
model-parameters: $(MODEL_CORNERS:%=model-parameters-%)

$(MODEL_CORNERS:%=model-parameters-%): model-parameters-%: all
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out $(MODEL_SIM)/$*
	cp $(MODEL_SIM)/$*/spec/model/$*/model.params model/corners/$*.params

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
