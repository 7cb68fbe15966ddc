# 4 GHz core and bank benches, outside CI

VCO4_CORNERS ?= tt ss_cold ss_hot
VCO4_BANK_CORNERS ?= tt ss_cold ss_hot ff_cold

.PHONY: vco4

# Run the core with its coil and centring pair, then the bank's end bands and Q, one corner at a time
vco4:
	@for corner in $(VCO4_CORNERS); do \
	    echo "vco4: core at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/vco4/vco4.toml vco4 --corner $$corner --out $(BUILD)/vco4/core_$$corner || exit 1; \
	done
	@for corner in $(VCO4_BANK_CORNERS); do \
	    echo "vco4: bank at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/vco4/vco4.toml capbank4 --corner $$corner --out $(BUILD)/vco4/bank_$$corner || exit 1; \
	done
