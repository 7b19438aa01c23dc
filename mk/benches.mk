.PHONY: bench-test tune-test

BENCH_SLIPS := $(sort $(wildcard tests/cases/osc_*.patch tests/cases/trim_code_*.patch))
BAND_SLIPS  := $(sort $(wildcard tests/cases/band_*.patch))
TUNE_SLIPS  := $(sort $(wildcard tests/cases/tune_*.patch))

# BENCH MEASUREMENTS
# Each deliberate test bug is applied to a copy of benches/lib, where the known-answer
# deck must run to its end and print FAIL.
bench-test:
	@test -n "$(BENCH_SLIPS)" || { echo "bench-test: no slips found"; exit 1; }
	@test -n "$(BAND_SLIPS)" || { echo "bench-test: no band slips found"; exit 1; }
	tools/slip_test.sh tests/cases/osc_measures.sp build/bench-test $(BENCH_SLIPS)
	tools/slip_test.sh tests/cases/band_measures.sp build/band-test $(BAND_SLIPS)

# TUNING MEASUREMENTS
# The tune bench's band map, overlap, pick, K_VCO and run scripts on ideal tanks, then each
# deliberate test bug on a copy; then model_check's tuning errors on known tables.
tune-test:
	@test -n "$(TUNE_SLIPS)" || { echo "tune-test: no slips found"; exit 1; }
	tools/slip_test.sh tests/cases/tune_measures.sp build/tune-test $(TUNE_SLIPS)
	tools/tune_err_test.sh
