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

signoff: logic-lib trim-model
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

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
