# boundbandlo build and test

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
BUILD = build

MEASURE_SOURCES = $(wildcard tools/measure/*.cpp)
MEASURE_HEADERS = $(wildcard tools/measure/*.hpp)
MEASURE_OBJECTS = $(MEASURE_SOURCES:tools/measure/%.cpp=$(BUILD)/measure/%.o)

.PHONY: all setup tools test check loop model-bench noise-bench vco model-schematic plots clean

all: tools

tools: $(BUILD)/bin/measure $(BUILD)/bin/model $(BUILD)/bin/logic_bench

$(BUILD)/bin/measure: $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/measure/%.o: tools/measure/%.cpp $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# Block rules
include $(wildcard mk/*.mk)

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Bench runs at a time in a whole run, three times the cores. Ten long benches start first, and the rest, among them
# 48 static phase samples, would otherwise queue behind them. signoff's fault phase splits the slots evenly among the
# seven planted faults, so on 8 cores each fault has three, and the pump reference fault, which reruns the model
# bench, runs its three corners at once, where twice the cores ran two and then the third.
RUN_SLOTS = $(shell echo $$(( $$(nproc) * 3 )))

setup:
	@bash scripts/setup.sh

test: setup tools
	python3 -m pytest -v tests

# Run the two transistor loops at the typical corner on the extracted bank, as CI does
loop: setup tools gds
	signoff sim signoff/synth.toml loop --corner tt --out build/loop

# Run the model bench at the typical corner
model-bench: setup tools gds
	signoff sim signoff/synth.toml model --corner tt --out build/model_bench

# Run the noise bench at the typical corner
noise-bench: setup tools gds
	signoff sim signoff/synth.toml noise --corner tt --out build/noise_bench

# Run the oscillator's supply pushing at the typical corner, through signoff for the corner's models
vco: setup tools gds
	signoff sim signoff/synth.toml vco --corner tt

# Run the model bench at the typical corner on the schematic bank, for the tuning plot's comparison
model-schematic: setup tools
	signoff sim signoff/synth.toml model --corner tt --schematic --out build/model_schematic

# Remake the committed plots from the last standalone runs
plots:
	python3 scripts/plots.py tuning build/model_bench/spec/model/tt/tuning_table.txt doc/img/tuning.png \
	    --against build/model_schematic/spec/model/tt/tuning_table.txt --title "Tuning curves, tt, extracted bank"
	python3 scripts/plots.py lock build/loop/spec/loop/tt/lock_n24.csv doc/img/lock_n24.png --title "Lock transient, N = 24, tt, extracted bank"
	python3 scripts/plots.py acquisition build/model_bench/spec/model/tt/trace doc/img/lock_model.png --title "Frequency from enable to lock, tt, model"
	python3 scripts/plots.py drift build/signoff/synth.sim.drift/spec/drift/ss_hot/drift_to_cold_n24.csv doc/img/drift_ss_hot.png \
	    --modulus 24 --title "Drift from 85 C to -40 C over 1 ms after calibration, N = 24, ss_hot, model"
	python3 scripts/plots.py phase-noise build/noise_bench/spec/noise/tt/phase_noise.csv doc/img/phase_noise.png \
	    --title "Phase noise by source, N = 24, tt, model on the schematic with extracted bank:\nestimate from simulated sensitivities and device noise, reference source left out"

# Sign off every configuration, printing the open items first
check: test gds
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config, started $$(date -u +%H:%M:%S)"; \
	    signoff run -j $(RUN_SLOTS) $$config || exit 1; \
	    echo "signoff run $$config, ended $$(date -u +%H:%M:%S)"; \
	done

clean:
	rm -rf $(BUILD)
