.PHONY: mc

MC_SAMPLES := 6
MC_TRIP_SAMPLES := 30
MC_DIR := build/mc
MC_CORNERS := tt_1v8_25,ss_1v7_m40,ff_1v9_105

# FIXED-SEED MISMATCH RUN
# Seeds 1..N at the three corners side by side: the closed loop (function), the fused code
# (hold), the trim on the model (trim) and the detector's trip (30 seeds). Every sample's
# figures come from its run log.
mc: logic-lib trim-model $(MERGED_CORE)
	rm -rf $(MC_DIR)
	mkdir -p $(MC_DIR)
	signoff sim signoff/cuelc.toml function hold --corner $(MC_CORNERS) --samples $(MC_SAMPLES) --out $(MC_DIR)/loop | tee $(MC_DIR)/loop.log
	signoff sim signoff/cuelc.toml trim --corner $(MC_CORNERS) --samples $(MC_SAMPLES) --out $(MC_DIR)/trim | tee $(MC_DIR)/trim.log
	signoff sim signoff/cuelc.toml trip --corner $(MC_CORNERS) --samples $(MC_TRIP_SAMPLES) --out $(MC_DIR)/trip | tee $(MC_DIR)/trip.log
	@for f in $(MC_DIR)/*/spec/*/*/run.log $(MC_DIR)/*/spec/*/*/command.log; do \
	  line=$$(grep -E '^(code|amp_mv|amp_search_mv|amp_hot_mv|amp_cold_mv|trip_mv|model_amp_mv|model_err_mv) = ' $$f | tr '\n' ' '); \
	  [ -n "$$line" ] || { echo "mc: no figure in $$f" >&2; exit 1; }; \
	  printf '%s: %s\n' "$$(echo $$f | cut -d/ -f5,6)" "$$line"; \
	done | tee $(MC_DIR)/samples.txt
