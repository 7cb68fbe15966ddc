# boundbandlo build and test

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
BUILD = build

MEASURE_SOURCES = $(wildcard tools/measure/*.cpp)
MEASURE_HEADERS = $(wildcard tools/measure/*.hpp)
MEASURE_OBJECTS = $(MEASURE_SOURCES:tools/measure/%.cpp=$(BUILD)/measure/%.o)

.PHONY: all setup tools test check loop vco plots clean

all: tools

tools: $(BUILD)/bin/measure

$(BUILD)/bin/measure: $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/measure/%.o: tools/measure/%.cpp $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup:
	@bash scripts/setup.sh

test: setup tools
	python3 -m pytest -v tests

# Sign off every configuration, printing the open items first
check: test
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config, started $$(date -u +%H:%M:%S)"; \
	    signoff run $$config || exit 1; \
	    echo "signoff run $$config, ended $$(date -u +%H:%M:%S)"; \
	done

# Close the whole transistor loop at tt
loop: tools
	benches/loop/run

clean:
	rm -rf $(BUILD)
