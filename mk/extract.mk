.PHONY: core-merged tools-test

MERGED_CORE := build/merged/cuelc_core.spice

# MERGED CORE NETLIST
# Magic's netlist holds one device a finger; the benches simulate the merged one.
core-merged: $(MERGED_CORE)

$(MERGED_CORE): build/layout/cuelc_core.gds tools/merge_fingers.py signoff/core.toml
	signoff extract signoff/core.toml cuelc_core
	mkdir -p $(dir $@)
	python3 tools/merge_fingers.py build/extracted/cuelc_core.spice $@

# TOOL TESTS
tools-test:
	mkdir -p build
	python3 -m unittest -v tests.test_merge_fingers 2>&1 | tee build/tools-test.log
	@grep -q '^OK$$' build/tools-test.log || { echo "tools-test: failed"; exit 1; }
	@echo "$$(grep -c ' ... ok$$' build/tools-test.log) passed, $$(grep -cE ' \.\.\. (FAIL|ERROR)$$' build/tools-test.log) failed"
