# ---- recorded runs, outside CI: each on a copy of the project, logs under build/runs ----
# Their results are written up in doc/runs.md. `make -j4 runs` runs them side by side.
HALF_STEP := conversion:ss_cold dc_linearity:ss_cold supply_bounce:ss_cold power:tt stress:ff_hot
HALF_STEP_RUNS := $(foreach b,$(HALF_STEP),run-half-step-$(firstword $(subst :, ,$(b))))
CROSSINGS := ss_cold_high ss_hot_low ff_hot_low ff_cold_low ss_lowcap ff_highcap
CROSSING_BENCHES := bootstrap dac_settle comp_decision
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),run-cross-$(b)-$(c)))
RAILS_APART := ss_cold_vdda_high ss_cold_vddd_high ff_hot_vdda_high ff_hot_vddd_high
RAILS_APART_BENCHES := comp_decision comp_noise comp_offset bootstrap
RAILS_APART_RUNS := $(foreach c,$(RAILS_APART),$(foreach b,$(RAILS_APART_BENCHES),run-apart-$(b)-$(c)))
SLOW_HOT_RUNS := run-slow-hot-bootstrap run-slow-hot-bootstrap_thd
.PHONY: runs run-steps run-half-vcm run-offset run-half-step $(HALF_STEP_RUNS) crossings $(CROSSING_RUNS) run-mismatch
.PHONY: rails-apart $(RAILS_APART_RUNS) run-slow-hot $(SLOW_HOT_RUNS)
RUN := runs/variant.sh

runs: run-steps run-half-vcm run-offset run-half-step crossings run-mismatch rails-apart run-slow-hot

run-steps: all
	$(RUN) steps steps ss_cold

run-half-vcm: all
	$(RUN) half_vcm supply_bounce ss_cold runs/dac_sw_vcm_half.patch

run-offset: all
	$(RUN) offset dc_linearity ss_lowcap runs/comparator_offset.patch

run-half-step: $(HALF_STEP_RUNS)

$(HALF_STEP_RUNS): run-half-step-%: all
	$(RUN) half_step_$* $* $(lastword $(subst :, ,$(filter $*:%,$(HALF_STEP)))) runs/half_step.patch

# each block's shortest bench at the crossings
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): run-cross-%: all
	$(RUN) cross_$* $(word 1,$(subst -, ,$*)) $(word 2,$(subst -, ,$*))

# dc_linearity at tt with two fixed-seed mismatch draws of every transistor and MIM unit
run-mismatch: all
	SIM_ARGS="--samples 2" $(RUN) mismatch dc_linearity tt

# the comparator's three benches and the bootstrap with vdda and vddd at opposite ends
# each run takes one core, so make's -j counts simulations; comp_offset draws the row's 30 samples
rails-apart: $(RAILS_APART_RUNS)

$(RAILS_APART_RUNS): run-apart-%: all
	SIM_ARGS="-j 1 $(if $(filter comp_offset,$(word 1,$(subst -, ,$*))),--samples 30)" \
	  $(RUN) apart_$* $(word 1,$(subst -, ,$*)) $(word 2,$(subst -, ,$*))

# the bootstrap's benches at slow transistors, 85 C and 1.62 V, where the switch is slowest
run-slow-hot: $(SLOW_HOT_RUNS)

$(SLOW_HOT_RUNS): run-slow-hot-%: all
	SIM_ARGS="-j 1" $(RUN) slow_hot_$* $* ss_hot_low
