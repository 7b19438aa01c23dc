# cuelc: build, test and sign-off targets. `make test` is what CI runs.
# Needs on PATH: ngspice 45 (with XSPICE d_cosim and vlnggen), verilator, yosys, signoff.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CORNERS := tt_1v8_25 ss_1v7_m40 ff_1v9_105

.PHONY: all test typ corners hold mc trim layout model-check datasheet signoff clean

all: logic-lib

include mk/logic.mk
include mk/det-test.mk

# The project's own tests, then every configuration's whole sign-off run.
test: logic-lib logic-test det-test signoff

signoff: logic-lib
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The whole oscillator at typical, trim logic in the loop: prints each trial code and
# decision, the final code, amp_mv, f_ghz, power_mw and each block's supply current.
typ: logic-lib
	signoff sim signoff/cuelc.toml function --corner tt_1v8_25

# The whole oscillator at every corner (the same runs as signoff's function row; README).
corners: logic-lib
	@for k in $(SIGNOFF_CORNERS); do signoff sim signoff/cuelc.toml function --corner $$k; done

# Code searched at 1.8 V and 25 C, held at the supply and temperature extremes.
hold: logic-lib
	@for k in $(SIGNOFF_CORNERS); do signoff sim signoff/cuelc.toml hold --corner $$k; done

mc trim layout model-check datasheet:
	@echo "make $@: not built yet: $(NOT_BUILT_$@)" >&2; exit 1

NOT_BUILT_mc := the fixed-seed mismatch run needs the trim bench on the model (model/cuelc_model.sv), which does not exist yet
NOT_BUILT_trim := the trim search on the model needs model/cuelc_model.sv and benches/trim, which do not exist yet
NOT_BUILT_layout := the core's layout script layout/core.py and signoff/core.toml do not exist yet
NOT_BUILT_model-check := the real-number model model/cuelc_model.sv and its model_check bench do not exist yet
NOT_BUILT_datasheet := the datasheet generator does not exist yet; the README's results table stands in

clean:
	rm -rf build
