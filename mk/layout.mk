.PHONY: layout layout-png

CORE_GDS := build/layout/cuelc_core.gds
PYTHON_EXE ?= python3

# CORE LAYOUT
# Drawn from layout/core.py, then DRC, LVS, extraction and the core's own row.
layout: $(CORE_GDS)
	signoff run signoff/core.toml

$(CORE_GDS): layout/core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

# Every run that simulates cuelc.toml reads the merged extraction.
signoff typ corners hold mc: $(MERGED_CORE)

# PICTURE FOR THE NOTES
layout-png: doc/layout.png

doc/layout.png: $(CORE_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
