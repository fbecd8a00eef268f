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

.PHONY: all library test clean

all: library

library: $(LIBRARY)

test: $(BUILD)/noise_test
	@echo "model: running the noise library's tests"
	$(BUILD)/noise_test $(ROOT)/tests/cases/noise

$(BUILD)/noise_test: $(ROOT)/model/tests/noise_test.cpp $(LIBRARY)
	$(CXX) $(CXXFLAGS) $< $(LIBRARY) -o $@

$(BUILD)/obj/%.o: $(ROOT)/model/src/%.cpp $(wildcard $(ROOT)/model/include/crevo/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIBRARY): $(LIBRARY_OBJECTS)
	@echo "model: archiving $@"
	@rm -f $@
	ar rcs $@ $^

clean:
	rm -rf $(BUILD)
