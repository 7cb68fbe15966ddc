# Block benches at the crossings, outside CI

CROSSINGS_BLOCKS ?=
CROSSINGS_CORNERS ?=

.PHONY: crossings

# Run every block's shortest bench at each crossing, at most three runs at a time
crossings: $(BUILD)/bin/measure
	python3 benches/crossings/crossings.py $(if $(CROSSINGS_BLOCKS),--blocks $(CROSSINGS_BLOCKS)) \
	    $(if $(CROSSINGS_CORNERS),--corners $(CROSSINGS_CORNERS))
