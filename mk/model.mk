# ============================================================================
# model.mk    Verilog-A model and its long sweeps
# ============================================================================

MODEL_OSDI    := build/lf_filter.osdi
SWEEP_CORNERS ?= typical slow fast

.PHONY: model sweeps

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lf_filter.va
	@mkdir -p build
	openvaf $< -o $@ > build/lf_filter.openvaf.log 2>&1 \
	    || { cat build/lf_filter.openvaf.log >&2; exit 1; }

# ----------------------------------------------------------------------------
# Sweeps on the model, outside CI
# ----------------------------------------------------------------------------
# Each corner's parameters come from the dynrange bench's block runs. The
# record in doc/model-sweeps.md is rewritten from every corner's results,
# failed points included.

sweeps: $(foreach corner,$(SWEEP_CORNERS),build/sweeps/$(corner)/sweeps.txt)
	tclsh model/sweeps.tcl record doc/model-sweeps.md $(SWEEP_CORNERS)

build/sweeps/%/sweeps.txt: $(MODEL_OSDI) model/sweeps.tcl model/run.tcl model/model_thd.sp | netlists layout
	rm -rf $(@D) && mkdir -p $(@D)
	signoff sim $(CONFIG) dynrange --corner $* --samples 0 --out $(@D)/signoff > $(@D)/dynrange.log 2>&1 \
	    || { tail -20 $(@D)/dynrange.log >&2; exit 1; }
	tclsh model/sweeps.tcl run $(@D) $(@D)/signoff/spec/dynrange/$*/command.log
