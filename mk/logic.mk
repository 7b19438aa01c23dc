.PHONY: logic-lib logic-test logic-lint logic-synth logic-cosim

VLNG_DIR  := build/vlng
VLNG_LIB  := $(VLNG_DIR)/cuelc_trim_wrap.so
TRIM_SRC  := rtl/cuelc_trim_wrap.v rtl/cuelc_trim.sv
TRIM_DECK := tests/cases/trim_bitorder.sp
TRIM_SLIPS := trim_bitorder_reversed trim_clkrst_swapped trim_band_before_fuse

logic-lib: $(VLNG_LIB)

# VERILATOR LIBRARY FOR D_COSIM
# vlnggen names the library after the first .v file, so the wrapper goes first, and it
# exits 0 even when Verilator or g++ fails, so the rule checks for the library.
$(VLNG_LIB): $(TRIM_SRC) mk/logic.mk
	rm -rf $(VLNG_DIR)/cuelc_trim_wrap_obj_dir $@
	mkdir -p $(VLNG_DIR)
	cd $(VLNG_DIR) && ngspice vlnggen -- --top-module cuelc_trim_wrap \
	  $(addprefix $(CURDIR)/,$(TRIM_SRC)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; echo "Error: vlnggen failed"; exit 1; }
	@test -f $@ || { cat $(VLNG_DIR)/vlnggen.log; echo "Error: vlnggen made no $@"; exit 1; }
	@echo "built $@"

logic-test: logic-lint logic-synth logic-cosim

logic-lint:
	verilator --lint-only -Wall rtl/cuelc_trim.sv
	verilator --lint-only -Wall --top-module cuelc_trim_wrap $(TRIM_SRC)

# SYNTHESIS
# no latches, no check warnings
logic-synth:
	mkdir -p $(VLNG_DIR)
	yosys -q -l $(VLNG_DIR)/yosys.log -p "read_slang rtl/cuelc_trim.sv; synth -top cuelc_trim; \
	  check -assert; select -assert-none t:\$$_DLATCH*; tee -o $(VLNG_DIR)/yosys_stat.txt stat"
	@grep -E '^ +[0-9]+ +(cells|\$$_)' $(VLNG_DIR)/yosys_stat.txt

# D_COSIM BIT ORDER
# Each planted slip, applied to a copy, must run to its end and print FAIL.
logic-cosim: $(VLNG_LIB)
	ngspice -b $(TRIM_DECK) > $(VLNG_DIR)/trim_bitorder.log 2>&1 \
	  || { cat $(VLNG_DIR)/trim_bitorder.log; echo "Error: ngspice failed on $(TRIM_DECK)"; exit 1; }
	@grep -E '^(PASS|FAIL|checks|trim_bitorder)' $(VLNG_DIR)/trim_bitorder.log
	@if grep -qiE '^(error|fatal)' $(VLNG_DIR)/trim_bitorder.log \
	    || grep -q '^FAIL' $(VLNG_DIR)/trim_bitorder.log \
	    || ! grep -q '^trim_bitorder: PASS$$' $(VLNG_DIR)/trim_bitorder.log; then \
	  echo "logic-cosim: $(TRIM_DECK) failed (log: $(VLNG_DIR)/trim_bitorder.log)"; exit 1; fi
	@for s in $(TRIM_SLIPS); do \
	  patch -s -o $(VLNG_DIR)/$$s.sp $(TRIM_DECK) tests/cases/$$s.patch; \
	  ngspice -b $(VLNG_DIR)/$$s.sp > $(VLNG_DIR)/$$s.log 2>&1 || true; \
	  if grep -qiE '^(error|fatal)' $(VLNG_DIR)/$$s.log \
	      || ! grep -q '^trim_bitorder: FAIL$$' $(VLNG_DIR)/$$s.log; then \
	    echo "logic-cosim: planted slip $$s was not caught (log: $(VLNG_DIR)/$$s.log)"; exit 1; fi; \
	  echo "planted slip $$s caught: $$(grep -c '^FAIL' $(VLNG_DIR)/$$s.log) checks fail, e.g."; \
	  grep -m 3 '^FAIL' $(VLNG_DIR)/$$s.log; \
	done
	@echo "logic-test: PASS"
