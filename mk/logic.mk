# Logic: lint, bench around the model's library and Verilated logic, Icarus reset test

LOGIC_BUILD = $(BUILD)/logic
LOGIC_RTL = $(sort $(wildcard rtl/*.sv))
LOGIC_BENCH_SOURCES = $(wildcard benches/logic/*.cpp)
LOGIC_BENCH_OBJECTS = $(LOGIC_BENCH_SOURCES:benches/logic/%.cpp=$(LOGIC_BUILD)/bench/%.o)

.PHONY: logic logic-lint logic-bench logic-measures

# Run every logic case and the reset test
logic:
	python3 benches/logic/run

logic-lint:
	verilator --lint-only -Wall --top-module synth_logic $(LOGIC_RTL)

logic-bench: $(BUILD)/bin/logic_bench

$(LOGIC_BUILD)/bench/%.o: benches/logic/%.cpp $(wildcard benches/logic/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -Ibenches/logic -c -o $@ $<

# Link the model's library and Verilated logic; mk/model.mk is read after this file, hence the second expansion
.SECONDEXPANSION:
$(BUILD)/bin/logic_bench: $(LOGIC_BENCH_OBJECTS) $$(MODEL_ARCHIVES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(LOGIC_BENCH_OBJECTS) $(MODEL_LIBS)

# Measurements of the bench alone, for their unit tests
logic-measures: $(BUILD)/bin/logic_measures

$(BUILD)/bin/logic_measures: benches/logic/tool/measures_tool.cpp benches/logic/measures.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Ibenches/logic -o $@ $<
