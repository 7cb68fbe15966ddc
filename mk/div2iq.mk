# Quadrature divider benches, outside CI

DIV2IQ_CORNERS ?= tt ss_hot ff_cold
DIV2IQ_BENCHES ?= div2iq div2iq_core iq
DIV2IQ_MISMATCH_CORNERS ?= tt ss_hot ff_cold

.PHONY: div2iq div2iq-mismatch

# Run each bench at each corner, one at a time, each in its own folder
div2iq:
	@for corner in $(DIV2IQ_CORNERS); do \
	    for bench in $(DIV2IQ_BENCHES); do \
	        echo "div2iq: $$bench at $$corner, started $$(date -u +%H:%M:%S)"; \
	        signoff sim benches/div2iq/div2iq.toml $$bench --corner $$corner \
	            --out $(BUILD)/div2iq/$${bench}_$$corner || exit 1; \
	    done; \
	done

# Run the iq bench's 16 seeded mismatch samples at each corner, three at a time
# Every corner runs even after one misses a row, so that one make call gives the whole spread.
div2iq-mismatch:
	@status=0; \
	for corner in $(DIV2IQ_MISMATCH_CORNERS); do \
	    echo "div2iq-mismatch: iq at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim benches/div2iq/mismatch.toml iq --corner $$corner -j 3 \
	        --out $(BUILD)/div2iq_mismatch/$$corner || status=1; \
	done; \
	exit $$status
