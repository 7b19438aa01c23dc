.PHONY: trim model-check

CORNER ?= ss_1v7_m40
TRIM_DIR := build/trim

# TRIM ON THE MODEL
# characterisation in place, the search on the model, the picked code on transistors
trim: trim-model $(MERGED_CORE)
	signoff sim signoff/cuelc.toml trim --corner $(CORNER) --samples 0 --out $(TRIM_DIR)/$(CORNER) > $(TRIM_DIR).$(CORNER).log 2>&1 \
	  || { tail -20 $(TRIM_DIR).$(CORNER).log; exit 1; }
	@log=$(TRIM_DIR)/$(CORNER)/spec/trim/$(CORNER)/command.log; \
	  test -f $$log || { echo "make trim: no run at corner $(CORNER) (log: $(TRIM_DIR).$(CORNER).log)" >&2; exit 1; }; \
	  grep -E '^(trial_code|decision|code|model_amp_mv|amp_mv|model_err_mv) = ' $$log; \
	  grep -q '^code = ' $$log || { echo "make trim: no code in $$log" >&2; exit 1; }

# MODEL AGAINST TRANSISTORS
model-check: trim-model $(MERGED_CORE)
	signoff sim signoff/cuelc.toml model_check --corner tt_1v8_25 --out build/model-check
