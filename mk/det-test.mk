# DETECTOR MEASUREMENTS
# The known-answer deck runs det_fit and det_trip of benches/lib on ideal vectors. Each
# planted slip is applied to a copy of benches/lib under build/det-test/, where the deck
# must run to its end and print FAIL.

.PHONY: det-test

DET_DECK  := tests/cases/det_measures.sp
DET_DIR   := build/det-test
DET_SLIPS := $(basename $(notdir $(wildcard tests/cases/det_*.patch)))

det-test:
	@rm -rf $(DET_DIR); mkdir -p $(DET_DIR)
	@missed=0; \
	ngspice -b $(DET_DECK) > $(DET_DIR)/clean.log 2>&1 || true; \
	grep '^FAIL ' $(DET_DIR)/clean.log || true; \
	if grep -q '^det_measures: PASS$$' $(DET_DIR)/clean.log; then \
	  echo "$(DET_DECK): $$(grep -c '^PASS ' $(DET_DIR)/clean.log) checks pass"; \
	else \
	  echo "$(DET_DECK): no PASS verdict (log: $(DET_DIR)/clean.log)"; missed=$$((missed + 1)); \
	fi; \
	test -n "$(DET_SLIPS)" || { echo "det-test: no slips found"; missed=$$((missed + 1)); }; \
	for s in $(DET_SLIPS); do \
	  mkdir -p $(DET_DIR)/$$s/benches $(DET_DIR)/$$s/tests; \
	  cp -r benches/lib $(DET_DIR)/$$s/benches/; cp -r tests/cases $(DET_DIR)/$$s/tests/; \
	  if ! patch -s -p1 -d $(DET_DIR)/$$s < tests/cases/$$s.patch; then \
	    echo "slip $$s: patch does not apply"; missed=$$((missed + 1)); continue; fi; \
	  (cd $(DET_DIR)/$$s && ngspice -b $(DET_DECK) > run.log 2>&1) || true; \
	  if grep -q '^det_measures: FAIL$$' $(DET_DIR)/$$s/run.log; then \
	    echo "slip $$s caught: $$(grep -m 1 '^FAIL ' $(DET_DIR)/$$s/run.log)"; \
	  else \
	    echo "slip $$s not caught (log: $(DET_DIR)/$$s/run.log)"; missed=$$((missed + 1)); \
	  fi; \
	done; \
	echo "det-test: $(words $(DET_SLIPS)) slips, $$missed missed"; \
	test $$missed -eq 0
