.PHONY: venv datasheet-test

VENV := build/venv
VENV_STAMP := $(VENV)/installed
VENV_BASE_PYTHON ?= python3
DATASHEET_REQUIREMENTS := tools/datasheet-requirements.txt
DATASHEET_RUN := build/signoff/cuelc
DATASHEET_SLIPS := $(sort $(wildcard tests/cases/datasheet_*.patch))
DATASHEET_TEST_DIR := build/datasheet-test

# matplotlib writes its font cache under HOME unless MPLCONFIGDIR points elsewhere.
DATASHEET_PYTHON := MPLCONFIGDIR=$(CURDIR)/build/mplconfig $(VENV)/bin/python

# PLOTTING ENVIRONMENT
# matplotlib and what it pulls in, pinned, from PyPI into build/ only.
venv: $(VENV_STAMP)

$(VENV_STAMP): $(DATASHEET_REQUIREMENTS)
	rm -rf $(VENV)
	$(VENV_BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q -r $<
	$(DATASHEET_PYTHON) -c "import matplotlib; print('matplotlib', matplotlib.__version__)"
	touch $@

# DATASHEET
datasheet: $(VENV_STAMP)
	@test -f $(DATASHEET_RUN)/spec/table.md || { echo "make datasheet: no sign-off run in $(DATASHEET_RUN) (signoff run signoff/cuelc.toml makes it)" >&2; exit 1; }
	$(DATASHEET_PYTHON) tools/datasheet.py $(DATASHEET_RUN) --out doc/datasheet.md

# KNOWN-ANSWER TEST
# The clean generator must pass; each deliberate test bug, applied to a copy of
# tools/datasheet.py, must make the same test fail.
datasheet-test: $(VENV_STAMP)
	@test -n "$(DATASHEET_SLIPS)" || { echo "datasheet-test: no slips found"; exit 1; }
	rm -rf $(DATASHEET_TEST_DIR)
	mkdir -p $(DATASHEET_TEST_DIR)
	$(DATASHEET_PYTHON) -m unittest -v tests.test_datasheet > $(DATASHEET_TEST_DIR)/clean.log 2>&1 \
	  || { cat $(DATASHEET_TEST_DIR)/clean.log; echo "datasheet-test: the clean generator failed"; exit 1; }
	@echo "datasheet-test: $$(grep -c ' \.\.\. ok$$' $(DATASHEET_TEST_DIR)/clean.log) passed, 0 failed on the clean generator"
	@missed=0; for patch in $(DATASHEET_SLIPS); do \
	  slip=$$(basename $$patch .patch); copy=$(DATASHEET_TEST_DIR)/$$slip; \
	  mkdir -p $$copy/tools; cp tools/datasheet.py $$copy/tools/; \
	  if ! patch -s -p1 -d $$copy < $$patch; then echo "slip $$slip: patch does not apply"; missed=$$((missed + 1)); continue; fi; \
	  if DATASHEET_TOOL=$(CURDIR)/$$copy/tools/datasheet.py $(DATASHEET_PYTHON) -m unittest -f tests.test_datasheet > $$copy/run.log 2>&1; then \
	    echo "slip $$slip not caught (log: $$copy/run.log)"; missed=$$((missed + 1)); \
	  else \
	    echo "slip $$slip caught: $$(grep -m 1 -E '^(FAIL|ERROR):' $$copy/run.log)"; \
	  fi; \
	done; \
	echo "datasheet-test: $(words $(DATASHEET_SLIPS)) slips, $$missed missed"; \
	[ $$missed -eq 0 ]
