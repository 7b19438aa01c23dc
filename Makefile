SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CORNERS := tt_1v8_25 ss_1v7_m40 ff_1v9_105

.PHONY: all test typ corners hold hold-channel mc trim layout model-check datasheet signoff clean

all: logic-lib

include mk/logic.mk
include mk/extract.mk
include mk/mc.mk
include mk/layout.mk
include mk/benches.mk
include mk/det-test.mk
include mk/flow.mk
include mk/reset.mk
include mk/model.mk
include mk/datasheet.mk
include mk/trim.mk
include mk/pn.mk

UNIT_TESTS := logic-test logic-reset tools-test bench-test tune-test det-test pn-test flow-test model-test datasheet-test

# The unit tests share no folder, so they run side by side, each one's output kept together.
test: logic-lib
	$(MAKE) --no-print-directory -j4 --output-sync=target $(UNIT_TESTS)
	$(MAKE) --no-print-directory signoff

# The short configurations run in the background beside signoff/cuelc.toml, at the lowest
# priority, so they take the cores that its runs leave idle instead of sharing them (two
# runs a core at one priority cost each about a third more CPU); their output is printed
# when all have ended.
MAIN_CONFIG := signoff/cuelc.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: logic-lib trim-model
	@mkdir -p build; pids=""; \
	for c in $(SIDE_CONFIGS); do \
	  nice -n 19 signoff run $$c > build/side-$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; rc=0; signoff run $(MAIN_CONFIG) || rc=$$?; \
	set -- $$pids; \
	for c in $(SIDE_CONFIGS); do \
	  side=0; wait $$1 || side=$$?; shift; \
	  [ "$$side" = 0 ] || { echo "signoff run $$c: exit $$side"; rc=1; }; \
	  echo "== signoff run $$c"; cat build/side-$$(basename $$c .toml).log; \
	done; exit $$rc

# WHOLE OSCILLATOR
typ: logic-lib
	signoff sim signoff/cuelc.toml function --corner tt_1v8_25

corners: logic-lib
	@for k in $(SIGNOFF_CORNERS); do signoff sim signoff/cuelc.toml function --corner $$k; done

hold: logic-lib
	@for k in $(SIGNOFF_CORNERS); do signoff sim signoff/cuelc.toml hold --corner $$k; done

hold-channel: logic-lib
	@for k in $(SIGNOFF_CORNERS); do signoff sim signoff/cuelc.toml hold_channel --corner $$k; done

clean:
	rm -rf build
