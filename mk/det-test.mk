.PHONY: det-test

DET_SLIPS := $(sort $(wildcard tests/cases/det_*.patch))

# DETECTOR MEASUREMENTS
# det_fit, det_trip and det_load on ideal vectors; each deliberate test bug is applied to a
# copy of benches/lib, where the deck must run to its end and print FAIL.
det-test:
	@test -n "$(DET_SLIPS)" || { echo "det-test: no slips found"; exit 1; }
	tools/slip_test.sh tests/cases/det_measures.sp build/det-test $(DET_SLIPS)
