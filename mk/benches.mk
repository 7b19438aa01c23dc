.PHONY: bench-test

BENCH_DECK  := tests/cases/osc_measures.sp
BENCH_DIR   := build/bench-test
BENCH_SLIPS := $(basename $(notdir $(wildcard tests/cases/osc_*.patch tests/cases/trim_code_*.patch)))

# BENCH MEASUREMENTS
# Each planted slip is applied to a copy of benches/lib, and the deck must run to its end
# there and print FAIL.
bench-test:
	@rm -rf $(BENCH_DIR); mkdir -p $(BENCH_DIR)
	@passed=0; failed=0; \
	ngspice -b $(BENCH_DECK) > $(BENCH_DIR)/clean.log 2>&1 || true; \
	p=$$(grep -c '^PASS ' $(BENCH_DIR)/clean.log || true); \
	f=$$(grep -c '^FAIL ' $(BENCH_DIR)/clean.log || true); \
	grep '^FAIL ' $(BENCH_DIR)/clean.log || true; \
	passed=$$((passed + p)); failed=$$((failed + f)); \
	if grep -q '^osc_measures: PASS$$' $(BENCH_DIR)/clean.log; then \
	  echo "$(BENCH_DECK): $$p checks pass"; \
	else \
	  echo "$(BENCH_DECK): no PASS verdict (log: $(BENCH_DIR)/clean.log)"; failed=$$((failed + 1)); \
	fi; \
	for s in $(BENCH_SLIPS); do \
	  mkdir -p $(BENCH_DIR)/$$s/benches $(BENCH_DIR)/$$s/tests; \
	  cp -r benches/lib $(BENCH_DIR)/$$s/benches/; cp -r tests/cases $(BENCH_DIR)/$$s/tests/; \
	  if ! patch -s -p1 -d $(BENCH_DIR)/$$s < tests/cases/$$s.patch; then \
	    echo "slip $$s: patch does not apply"; failed=$$((failed + 1)); continue; fi; \
	  (cd $(BENCH_DIR)/$$s && ngspice -b $(BENCH_DECK) > run.log 2>&1) || true; \
	  if grep -q '^osc_measures: FAIL$$' $(BENCH_DIR)/$$s/run.log; then \
	    echo "slip $$s caught: $$(grep -m 1 '^FAIL ' $(BENCH_DIR)/$$s/run.log)"; passed=$$((passed + 1)); \
	  else \
	    echo "slip $$s not caught (log: $(BENCH_DIR)/$$s/run.log)"; failed=$$((failed + 1)); \
	  fi; \
	done; \
	echo "bench-test: $$passed passed, $$failed failed"; \
	test $$failed -eq 0
