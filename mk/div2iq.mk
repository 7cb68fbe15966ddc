# Quadrature divider benches, outside CI

DIV2IQ_CORNERS ?= tt ss_hot ff_cold
DIV2IQ_BENCHES ?= div2iq div2iq_core iq

.PHONY: div2iq

# Run each bench at each corner, one at a time, each in its own folder
div2iq:
	@for corner in $(DIV2IQ_CORNERS); do \
	    for bench in $(DIV2IQ_BENCHES); do \
	        echo "div2iq: $$bench at $$corner, started $$(date -u +%H:%M:%S)"; \
	        signoff sim benches/div2iq/div2iq.toml $$bench --corner $$corner \
	            --out $(BUILD)/div2iq/$${bench}_$$corner || exit 1; \
	    done; \
	done
