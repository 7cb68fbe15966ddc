# Loop model

VERILATOR ?= verilator
MODEL_BUILD = $(BUILD)/model
MODEL_LOGIC = $(MODEL_BUILD)/logic
MODEL_RTL = $(sort $(wildcard rtl/*.sv))
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

MODEL_CPPFLAGS = -Imodel -I$(MODEL_LOGIC) -isystem $(MODEL_VERILATOR_ROOT)/include \
                 -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd
MODEL_ARCHIVES = $(MODEL_BUILD)/libmodel.a $(MODEL_LOGIC)/libVsynth_logic.a $(MODEL_LOGIC)/libverilated.a
MODEL_LIBS = $(MODEL_ARCHIVES) -lpthread

MODEL_LIBRARY_SOURCES = params curve filter loop measures noise step drift verilated_logic
MODEL_LIBRARY_OBJECTS = $(MODEL_LIBRARY_SOURCES:%=$(MODEL_BUILD)/%.o)
MODEL_HEADERS = $(wildcard model/*.hpp)

.PHONY: model model-lib model-test model-logic-sources

model: $(BUILD)/bin/model $(MODEL_BUILD)/model_tests

model-lib: $(MODEL_BUILD)/libmodel.a $(MODEL_LOGIC)/libVsynth_logic.a

# Run the frequency-step response against the linear loop alone
model-test: $(MODEL_BUILD)/model_tests
	$(MODEL_BUILD)/model_tests step_response

# Verilate the logic, rebuilding whenever the source list changes
$(MODEL_LOGIC)/sources.txt: model-logic-sources
	@mkdir -p $(@D)
	@echo "$(MODEL_RTL)" | cmp -s - $@ || echo "$(MODEL_RTL)" > $@

# Verilate once for the model and the logic bench, every lint warning fatal and the inner signals visible
$(MODEL_LOGIC)/Vsynth_logic.mk: $(MODEL_LOGIC)/sources.txt $(MODEL_RTL) mk/model.mk
	@test -n "$(MODEL_VERILATOR_ROOT)" || { echo "model: verilator is not on PATH" >&2; exit 1; }
	rm -rf $(MODEL_LOGIC)/obj && $(VERILATOR) --cc --vpi --public-flat-rw --public-params -Wall -O3 \
	    --top-module synth_logic --Mdir $(MODEL_LOGIC) $(MODEL_RTL)

$(MODEL_LOGIC)/libVsynth_logic.a $(MODEL_LOGIC)/libverilated.a &: $(MODEL_LOGIC)/Vsynth_logic.mk
	$(MAKE) --no-print-directory -C $(MODEL_LOGIC) -f Vsynth_logic.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 \
	    libVsynth_logic.a libverilated.a

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_LOGIC)/libVsynth_logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_CPPFLAGS) -c -o $@ $<

$(MODEL_BUILD)/libmodel.a: $(MODEL_LIBRARY_OBJECTS)
	rm -f $@ && ar rcs $@ $^

$(BUILD)/bin/model: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/libmodel.a $(MODEL_LOGIC)/libVsynth_logic.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MODEL_LIBS)

$(MODEL_BUILD)/model_tests: $(MODEL_BUILD)/tests.o $(MODEL_BUILD)/libmodel.a $(MODEL_LOGIC)/libVsynth_logic.a
	$(CXX) $(CXXFLAGS) -o $@ $< $(MODEL_LIBS)
