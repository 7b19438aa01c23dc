.PHONY: model-test model-lint trim-model logic-bench

MODEL_SRC    := model/cuelc_model.sv
MODEL_SLIPS  := $(sort $(wildcard tests/cases/model/model_*.patch))
TRIM_TOP     := build/model/trim_on_model.vvp
LOGIC_DIR    := build/logic
LOGIC_PARAMS := tests/cases/logic/trim.params

# MODEL KNOWN ANSWERS
# Hand cases, bad parameter files and each deliberate test bug applied to a copy of model/.
# The search top is built too, so a change to the model that breaks it shows here.
model-test: model-lint $(TRIM_TOP)
	@test -n "$(MODEL_SLIPS)" || { echo "model-test: no slips found"; exit 1; }
	tools/model_test.sh build/model-test $(MODEL_SLIPS)

model-lint:
	verilator --lint-only -Wall $(MODEL_SRC)

# SEARCH ON THE MODEL
# vvp build/model/trim_on_model.vvp +cuelc_params=FILE
trim-model: $(TRIM_TOP)

$(TRIM_TOP): $(MODEL_SRC) rtl/cuelc_trim.sv model/trim_on_model.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# LOGIC BENCH
# cuelc_trim around the model. A failure count other than 0, or none, fails the rule.
logic-bench:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/cuelc_trim_tb.vvp \
	  $(MODEL_SRC) rtl/cuelc_trim.sv tests/logic/cuelc_trim_tb.sv
	vvp -n $(LOGIC_DIR)/cuelc_trim_tb.vvp +cuelc_params=$(LOGIC_PARAMS) \
	  > $(LOGIC_DIR)/cuelc_trim_tb.log 2>&1 \
	  || { cat $(LOGIC_DIR)/cuelc_trim_tb.log; echo "logic-bench: the bench did not finish"; exit 1; }
	@grep -E '^(FAIL |checks = |failures = )' $(LOGIC_DIR)/cuelc_trim_tb.log
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/cuelc_trim_tb.log \
	  && ! grep -q '^FAIL ' $(LOGIC_DIR)/cuelc_trim_tb.log \
	  || { echo "logic-bench: failed (log: $(LOGIC_DIR)/cuelc_trim_tb.log)"; exit 1; }
