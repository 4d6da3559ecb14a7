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
TRTOL_LOGIC := 1 2 3
TRTOL_BENCHES := conversion-1 conversion-2 conversion-3 dc_linearity-2 dc_linearity-3 supply_bounce-2
TRTOL_LOGIC_RUNS := $(foreach t,$(TRTOL_LOGIC),run-trtol-logic-$(t))
TRTOL_LOGIC_HALF_RUNS := $(foreach t,$(TRTOL_LOGIC),run-trtol-logic-half-$(t))
TRTOL_LOGIC_RELTOL_RUNS := $(foreach t,1 2,run-trtol-logic-reltol-$(t))
TRTOL_BENCH_RUNS := $(foreach r,$(TRTOL_BENCHES),run-trtol-$(r))
.PHONY: run-trtol run-trtol-logic run-trtol-logic-half run-trtol-conversion run-trtol-dc_linearity
.PHONY: run-trtol-bounce $(TRTOL_LOGIC_RUNS) $(TRTOL_LOGIC_HALF_RUNS) $(TRTOL_LOGIC_RELTOL_RUNS)
.PHONY: $(TRTOL_BENCH_RUNS)
RUN := runs/variant.sh

runs: run-steps run-half-vcm run-offset run-half-step crossings run-mismatch rails-apart run-slow-hot run-trtol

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

# trtol 2 and 3 beside the design's 1: the logic's own test at ss, 85 C, 1.62 V, then the whole
# converter at ss_cold, one stage after another so that each stage's runs share the cores alike
# (`make -j4 run-trtol`: at most four simulations at once)
trtol_patch = $(if $(filter-out 1,$(1)),runs/trtol$(1).patch)

run-trtol: all
	$(MAKE) run-trtol-logic
	$(MAKE) run-trtol-logic-half
	$(MAKE) run-trtol-conversion
	$(MAKE) run-trtol-dc_linearity
	$(MAKE) run-trtol-bounce

run-trtol-logic: $(TRTOL_LOGIC_RUNS)
run-trtol-logic-half: $(TRTOL_LOGIC_HALF_RUNS)
run-trtol-conversion: $(filter run-trtol-conversion-%,$(TRTOL_BENCH_RUNS))
run-trtol-dc_linearity: $(filter run-trtol-dc_linearity-%,$(TRTOL_BENCH_RUNS))
# supply_bounce at trtol 2 alone, since at trtol 3 half the step moved an edge of the logic's test
# by 93 ps
run-trtol-bounce: run-trtol-supply_bounce-2 $(TRTOL_LOGIC_RELTOL_RUNS)

$(TRTOL_LOGIC_RUNS): run-trtol-logic-%: all
	runs/logic_tran.sh trtol$*_logic sar_logic_ss_hot.sp $(call trtol_patch,$*)

# the same deck at half the time step, to show which trtol keeps its edges settled
$(TRTOL_LOGIC_HALF_RUNS): run-trtol-logic-half-%: all
	runs/logic_tran.sh trtol$*_logic_half sar_logic_ss_hot.sp $(call trtol_patch,$*) runs/logic_half_step.patch

# the same deck with a tenth of reltol
$(TRTOL_LOGIC_RELTOL_RUNS): run-trtol-logic-reltol-%: all
	runs/logic_tran.sh trtol$*_logic_reltol sar_logic_ss_hot.sp $(call trtol_patch,$*) runs/logic_reltol_tenth.patch

$(TRTOL_BENCH_RUNS): run-trtol-%: all
	$(RUN) trtol$(lastword $(subst -, ,$*))_$(firstword $(subst -, ,$*)) $(firstword $(subst -, ,$*)) ss_cold \
	    $(call trtol_patch,$(lastword $(subst -, ,$*)))
