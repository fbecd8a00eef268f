# Closed-loop test of the loop logic

VERILATOR ?= verilator
BUILD ?= $(abspath ../../build/logic)
JOBS ?= 2

RTL := $(abspath ../../rtl)
SOURCES := $(addprefix $(RTL)/,crevo_core.sv phase_detector.sv loop_filter.sv \
	gain_normaliser.sv sigma_delta.sv lock_detector.sv)
HARNESS := $(abspath loop_test.cpp)
BINARY := $(BUILD)/loop_test

.PHONY: build run test clean

build: $(BINARY)

run: $(BINARY)
	@echo "logic: running the closed-loop test"
	$(BINARY)

test: run

# Build with Verilator's own flags, never -march=native
$(BINARY): $(SOURCES) $(HARNESS)
	@echo "logic: building $(BINARY)"
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j $(JOBS) -Wall --public-flat-rw \
		--top-module crevo_core --Mdir $(BUILD)/obj -o $(BINARY) \
		$(SOURCES) $(HARNESS) > $(BUILD)/verilator.log
	@echo "logic: built"

clean:
	rm -rf $(BUILD)
