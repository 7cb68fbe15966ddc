# boundbandlo build and test

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
BUILD = build

MEASURE_SOURCES = $(wildcard tools/measure/*.cpp)
MEASURE_HEADERS = $(wildcard tools/measure/*.hpp)
MEASURE_OBJECTS = $(MEASURE_SOURCES:tools/measure/%.cpp=$(BUILD)/measure/%.o)

.PHONY: all tools test clean

all: tools

tools: $(BUILD)/bin/measure

$(BUILD)/bin/measure: $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/measure/%.o: tools/measure/%.cpp $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

test: tools
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
