# Sweeps beyond the rows, outside CI

NOISE_CORNERS ?= ss_hot ff_cold

.PHONY: noise-corners vtmon-mismatch

# Run the noise bench at the extreme corners, one corner at a time
noise-corners: setup tools gds
	@for corner in $(NOISE_CORNERS); do \
	    echo "noise bench at $$corner, started $$(date -u +%H:%M:%S)"; \
	    signoff sim signoff/synth.toml noise --corner $$corner --out build/noise_corners/$$corner || exit 1; \
	done

# Run ten seeded mismatch samples of the vtune monitor's deck at tt, three at a time
vtmon-mismatch: setup
	signoff sim benches/vtmon/mismatch.toml vtmon --corner tt --samples 10 -j 3 --out build/vtmon_mismatch
