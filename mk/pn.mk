.PHONY: pn-test

PN_SLIPS := $(sort $(wildcard tests/cases/pn_*.patch))

# PHASE-NOISE MEASUREMENT
# The ideal tank deck through benches/lib/pn_isf, then tools/phase_noise.py against its closed
# form; each deliberate test bug is applied to a copy of the tree, where the tests must fail.
pn-test:
	@test -n "$(PN_SLIPS)" || { echo "pn-test: no slips found"; exit 1; }
	tools/pn_test.sh build/pn-test $(PN_SLIPS)
