.PHONY: flow flow-test

FLOW_CASES := $(wildcard tests/cases/flow/*/)

flow:
	env -u SIGNOFF_DIR benches/flow build

# REPORT READER KNOWN ANSWERS
# Each case holds a final report and a route log; expect holds the three figures, or
# "fail:" and part of the message the reader must stop with.
flow-test:
	@mkdir -p build/flow-test
	@test -n "$(FLOW_CASES)" || { echo "flow-test: no cases in tests/cases/flow"; exit 1; }
	@for c in $(FLOW_CASES); do \
	  name=$$(basename $$c); got=build/flow-test/$$name.out; \
	  if python3 flow/report.py $$c/6_finish.rpt $$c/5_2_route.log > $$got 2>&1; then status=pass; else status=fail; fi; \
	  if grep -q '^fail:' $$c/expect; then \
	    message=$$(sed -n 's/^fail: *//p' $$c/expect); \
	    if [ $$status = pass ] || ! grep -qF -- "$$message" $$got; then \
	      echo "flow-test: $$name should fail with '$$message', got:"; cat $$got; exit 1; fi; \
	  elif [ $$status = fail ] || ! diff -u $$c/expect $$got; then \
	    echo "flow-test: $$name read wrongly, got:"; cat $$got; exit 1; \
	  fi; \
	  echo "flow-test: $$name as expected"; \
	done
	@echo "flow-test: PASS"
