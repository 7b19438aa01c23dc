.PHONY: mc

MC_SAMPLES := 6
MC_TRIP_SAMPLES := 30
MC_DIR := build/mc

# FIXED-SEED MISMATCH RUN
# Seeds 1..N at each corner: the closed loop (function), the fused code (hold) and the
# detector's trip (trip, 30 seeds). Every sample's figures are printed from its run log.
mc: logic-lib
	rm -rf $(MC_DIR)
	mkdir -p $(MC_DIR)
	@for k in $(SIGNOFF_CORNERS); do \
	  for b in function hold trip; do \
	    n=$(MC_SAMPLES); [ $$b = trip ] && n=$(MC_TRIP_SAMPLES); \
	    echo "== signoff sim signoff/cuelc.toml $$b --corner $$k --samples $$n"; \
	    signoff sim signoff/cuelc.toml $$b --corner $$k --samples $$n | tee $(MC_DIR)/$$b.$$k.log; \
	    cp -r build/signoff/cuelc.sim.$$b/spec/$$b $(MC_DIR)/$$b.$$k; \
	  done; \
	done
	@for f in $(MC_DIR)/*/*/run.log; do \
	  printf '%s: %s\n' "$${f#$(MC_DIR)/}" \
	    "$$(grep -E '^(code|amp_mv|amp_search_mv|amp_hot_mv|amp_cold_mv|trip_mv) = ' $$f | tr '\n' ' ')"; \
	done | tee $(MC_DIR)/samples.txt
