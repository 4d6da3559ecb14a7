# ---- recorded runs, outside CI: each on a copy of the project, logs under build/runs ----
# Their results are written up in doc/runs.md. `make -j4 runs` runs them side by side.
HALF_STEP := conversion:ss_cold dc_linearity:ss_cold supply_bounce:ss_cold power:tt stress:ff_hot
HALF_STEP_RUNS := $(foreach b,$(HALF_STEP),run-half-step-$(firstword $(subst :, ,$(b))))
.PHONY: runs run-steps run-half-vcm run-offset run-half-step $(HALF_STEP_RUNS)
RUN := runs/variant.sh

runs: run-steps run-half-vcm run-offset run-half-step

run-steps: all
	$(RUN) steps steps ss_cold

run-half-vcm: all
	$(RUN) half_vcm supply_bounce ss_cold runs/dac_sw_vcm_half.patch

run-offset: all
	$(RUN) offset dc_linearity ss_lowcap runs/comparator_offset.patch

run-half-step: $(HALF_STEP_RUNS)

$(HALF_STEP_RUNS): run-half-step-%: all
	$(RUN) half_step_$* $* $(lastword $(subst :, ,$(filter $*:%,$(HALF_STEP)))) runs/half_step.patch
