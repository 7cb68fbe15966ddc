# Logic: lint, Verilated bench around the loop model, Icarus reset test

LOGIC_BUILD = $(BUILD)/logic
LOGIC_RTL = $(sort $(wildcard rtl/*.sv))
LOGIC_VERILATED = $(LOGIC_BUILD)/verilated
LOGIC_VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
# The model's own library list, from mk/model.mk, expanded when the link rule runs
LOGIC_MODEL_OBJECTS = $(MODEL_LIBRARY_SOURCES:%=$(LOGIC_BUILD)/model/%.o)
LOGIC_BENCH_SOURCES = $(wildcard benches/logic/*.cpp)
LOGIC_BENCH_OBJECTS = $(LOGIC_BENCH_SOURCES:benches/logic/%.cpp=$(LOGIC_BUILD)/bench/%.o)
LOGIC_CPPFLAGS = -Imodel -Ibenches/logic -I$(LOGIC_VERILATED) -isystem $(LOGIC_VERILATOR_ROOT)/include \
                 -isystem $(LOGIC_VERILATOR_ROOT)/include/vltstd
LOGIC_LIBS = $(LOGIC_VERILATED)/libVsynth_logic.a $(LOGIC_VERILATED)/libverilated.a -lpthread

.PHONY: logic logic-lint logic-bench logic-measures

# Run every logic case and the reset test
logic:
	python3 benches/logic/run

logic-lint:
	verilator --lint-only -Wall --top-module synth_logic $(LOGIC_RTL)

logic-bench: $(BUILD)/bin/logic_bench

# Verilate with every warning fatal, and the inner signals visible for the crossing case
$(LOGIC_VERILATED)/Vsynth_logic.mk: $(LOGIC_RTL)
	@test -n "$(LOGIC_VERILATOR_ROOT)" || { echo "logic: verilator is not on PATH" >&2; exit 1; }
	rm -rf $(LOGIC_VERILATED) && mkdir -p $(LOGIC_VERILATED)
	verilator --cc --vpi --public-flat-rw -Wall -O3 --top-module synth_logic --Mdir $(LOGIC_VERILATED) \
	    $(LOGIC_RTL)

$(LOGIC_VERILATED)/libVsynth_logic.a $(LOGIC_VERILATED)/libverilated.a &: $(LOGIC_VERILATED)/Vsynth_logic.mk
	$(MAKE) --no-print-directory -C $(LOGIC_VERILATED) -f Vsynth_logic.mk OPT_FAST=-O2 OPT_SLOW=-O1 \
	    OPT_GLOBAL=-O2 libVsynth_logic.a libverilated.a

$(LOGIC_BUILD)/model/%.o: model/%.cpp $(wildcard model/*.hpp) $(LOGIC_VERILATED)/libVsynth_logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOGIC_CPPFLAGS) -c -o $@ $<

$(LOGIC_BUILD)/bench/%.o: benches/logic/%.cpp $(wildcard benches/logic/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOGIC_CPPFLAGS) -c -o $@ $<

.SECONDEXPANSION:
$(BUILD)/bin/logic_bench: $(LOGIC_BENCH_OBJECTS) $$(LOGIC_MODEL_OBJECTS) $(LOGIC_VERILATED)/libVsynth_logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(LOGIC_BENCH_OBJECTS) $(LOGIC_MODEL_OBJECTS) $(LOGIC_LIBS)

# Measurements of the bench alone, for their unit tests
logic-measures: $(BUILD)/bin/logic_measures

$(BUILD)/bin/logic_measures: benches/logic/tool/measures_tool.cpp benches/logic/measures.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Ibenches/logic -o $@ $<
