# Crevo C++ model

CXX ?= g++
VERILATOR ?= verilator
ROOT := $(abspath ..)
BUILD ?= $(ROOT)/build/model
JOBS ?= 2

# Plain optimisation only, never -march=native
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Wpedantic -I$(ROOT)/model/include

LIBRARY_SOURCES := $(addprefix $(ROOT)/model/src/,parameters.cpp plant.cpp noise.cpp)
LIBRARY_OBJECTS := $(patsubst $(ROOT)/model/src/%.cpp,$(BUILD)/obj/%.o,$(LIBRARY_SOURCES))
LIBRARY := $(BUILD)/libcrevo_model.a

RTL := $(ROOT)/rtl
CORE_RTL := $(addprefix $(RTL)/,crevo_core.sv phase_detector.sv loop_filter.sv gain_normaliser.sv sigma_delta.sv lock_detector.sv \
	tdc_dither.sv)
TOP_RTL := $(filter-out $(RTL)/crevo_core.sv,$(CORE_RTL)) $(addprefix $(RTL)/,crevo_top.sv crevo_registers.sv \
	crevo_sequencer.sv band_search.sv drift_meter.sv divider.sv period_refine.sv)
VERILATOR_FLAGS := --cc --exe --build -j $(JOBS) -Wall -Wno-fatal --public-flat-rw -CFLAGS "-std=c++17 -O2 -I$(ROOT)/model/include" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

.PHONY: all library tools test clean

all: library tools

tools: $(BUILD)/crevo_loop $(BUILD)/crevo_chip

library: $(LIBRARY)

test: $(BUILD)/noise_test $(BUILD)/plant_test
	@echo "model: running the noise library's tests"
	$(BUILD)/noise_test $(ROOT)/tests/cases/noise
	@echo "model: running the plant's tests"
	$(BUILD)/plant_test

$(BUILD)/%_test: $(ROOT)/model/tests/%_test.cpp $(LIBRARY) $(wildcard $(ROOT)/model/include/crevo/*.hpp)
	$(CXX) $(CXXFLAGS) $< $(LIBRARY) -o $@

$(BUILD)/obj/%.o: $(ROOT)/model/src/%.cpp $(wildcard $(ROOT)/model/include/crevo/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIBRARY): $(LIBRARY_OBJECTS)
	@echo "model: archiving $@"
	@rm -f $@
	ar rcs $@ $^

# crevo_core in TRACK around the plant, for the settling run beside the transistor loop
$(BUILD)/crevo_loop: $(CORE_RTL) $(LIBRARY_SOURCES) $(ROOT)/model/src/core_loop.cpp \
		$(ROOT)/model/tools/crevo_loop.cpp $(wildcard $(ROOT)/model/include/crevo/*.hpp)
	@echo "model: building $@"
	@mkdir -p $(BUILD)/crevo_loop_obj
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module crevo_core --Mdir $(BUILD)/crevo_loop_obj -o $@ \
		$(CORE_RTL) $(LIBRARY_SOURCES) $(ROOT)/model/src/core_loop.cpp \
		$(ROOT)/model/tools/crevo_loop.cpp > $(BUILD)/crevo_loop.log 2>&1 || (tail -30 $(BUILD)/crevo_loop.log; exit 1)

# crevo_top around the plant, for the model bench's figures
$(BUILD)/crevo_chip: $(TOP_RTL) $(LIBRARY_SOURCES) $(ROOT)/model/src/model.cpp $(ROOT)/model/src/loop_figures.cpp \
		$(ROOT)/model/tools/crevo_chip.cpp $(wildcard $(ROOT)/model/include/crevo/*.hpp)
	@echo "model: building $@"
	@mkdir -p $(BUILD)/crevo_chip_obj
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module crevo_top --Mdir $(BUILD)/crevo_chip_obj -o $@ \
		$(TOP_RTL) $(LIBRARY_SOURCES) $(ROOT)/model/src/model.cpp $(ROOT)/model/src/loop_figures.cpp \
		$(ROOT)/model/tools/crevo_chip.cpp > $(BUILD)/crevo_chip.log 2>&1 || (tail -30 $(BUILD)/crevo_chip.log; exit 1)

clean:
	rm -rf $(BUILD)
