.PHONY: logic-reset

RESET_DIR   := build/reset
RESET_TB    := tests/logic/cuelc_trim_reset_tb.sv
RESET_SLIPS := $(basename $(notdir $(wildcard tests/cases/reset_*.patch)))

# ICARUS RESET TEST
# The design must show no unknown output, and each planted slip, applied to a copy of
# the RTL, must show some.
logic-reset:
	@mkdir -p $(RESET_DIR)
	@test -n "$(RESET_SLIPS)" || { echo "logic-reset: no planted slip in tests/cases"; exit 1; }
	iverilog -g2012 -o $(RESET_DIR)/reset_tb.vvp $(RESET_TB) rtl/cuelc_trim.sv
	vvp -n $(RESET_DIR)/reset_tb.vvp > $(RESET_DIR)/reset_tb.log
	@grep -E '^(unknown|reset_unknowns|checks)' $(RESET_DIR)/reset_tb.log
	@grep -qE '^checks = [1-9][0-9]*$$' $(RESET_DIR)/reset_tb.log \
	  && grep -q '^reset_unknowns = 0$$' $(RESET_DIR)/reset_tb.log \
	  || { echo "logic-reset: cuelc_trim fails its reset test (log: $(RESET_DIR)/reset_tb.log)"; exit 1; }
	@for s in $(RESET_SLIPS); do \
	  patch -s -o $(RESET_DIR)/$$s.sv rtl/cuelc_trim.sv tests/cases/$$s.patch; \
	  iverilog -g2012 -o $(RESET_DIR)/$$s.vvp $(RESET_TB) $(RESET_DIR)/$$s.sv; \
	  vvp -n $(RESET_DIR)/$$s.vvp > $(RESET_DIR)/$$s.log; \
	  if ! grep -qE '^checks = [1-9][0-9]*$$' $(RESET_DIR)/$$s.log \
	      || ! grep -qE '^reset_unknowns = [1-9][0-9]*$$' $(RESET_DIR)/$$s.log; then \
	    echo "logic-reset: planted slip $$s was not caught (log: $(RESET_DIR)/$$s.log)"; exit 1; fi; \
	  echo "planted slip $$s caught: $$(grep '^reset_unknowns' $(RESET_DIR)/$$s.log)"; \
	done
	@echo "logic-reset: PASS"
