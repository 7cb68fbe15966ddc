# Clock multiplexer and varactor switch benches, outside CI

DCLKMUX_CORNERS ?= ss_hot tt ff_cold
SWITCH_CORNERS ?= tt ss_hot ff_cold

.PHONY: dclkmux

# Run the multiplexer, then the switch, one corner at a time
dclkmux:
	@for corner in $(DCLKMUX_CORNERS); do \
	    echo "dclkmux: multiplexer at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/dclkmux/dclkmux.toml dclkmux --corner $$corner \
	        --out $(BUILD)/dclkmux/dclkmux_$$corner || exit 1; \
	done
	@for corner in $(SWITCH_CORNERS); do \
	    echo "dclkmux: varactor switch at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/dclkmux/dclkmux.toml varactor_switch --corner $$corner \
	        --out $(BUILD)/dclkmux/switch_$$corner || exit 1; \
	done
