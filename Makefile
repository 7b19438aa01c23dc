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

test: logic-lib logic-test logic-reset tools-test bench-test tune-test det-test pn-test flow-test model-test datasheet-test signoff

# The configurations run side by side, so the short ones fill the cores that the long
# runs of signoff/cuelc.toml leave idle; each one's output is printed when all have ended.
signoff: logic-lib trim-model
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  ( signoff run $$c > build/$$(basename $$c .toml).signoff.log 2>&1; echo $$? > build/$$(basename $$c .toml).signoff.rc ) & \
	done; wait; \
	fail=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/$$n.signoff.log; \
	  [ "$$(cat build/$$n.signoff.rc)" = 0 ] || { echo "signoff run $$c: exit $$(cat build/$$n.signoff.rc)"; fail=1; }; \
	done; exit $$fail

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
