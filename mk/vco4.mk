# 4 GHz core bench, outside CI

VCO4_CORNERS ?= tt ss_cold ss_hot

.PHONY: vco4

# Run the core with its coil and centring pair at each condition in turn, each in its own run folder
vco4:
	@for corner in $(VCO4_CORNERS); do \
	    echo "vco4: $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/vco4/vco4.toml vco4 --corner $$corner --out $(BUILD)/vco4/$$corner || exit 1; \
	done
