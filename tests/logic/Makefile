# Logic tests: closed-loop test of crevo_core, the logic bench around the model, and the reset test

VERILATOR ?= verilator
IVERILOG ?= iverilog
ROOT := $(abspath ../..)
BUILD ?= $(ROOT)/build/logic
JOBS ?= 2

RTL := $(ROOT)/rtl
MODEL := $(ROOT)/model
SOURCES := $(addprefix $(RTL)/,crevo_core.sv phase_detector.sv loop_filter.sv \
	gain_normaliser.sv sigma_delta.sv lock_detector.sv tdc_dither.sv)
TOP_SOURCES := $(SOURCES) $(addprefix $(RTL)/,crevo_top.sv crevo_registers.sv crevo_sequencer.sv \
	band_search.sv drift_meter.sv divider.sv period_refine.sv)
MODEL_SOURCES := $(addprefix $(MODEL)/src/,model.cpp plant.cpp parameters.cpp)
HARNESS := $(abspath loop_test.cpp)
BINARY := $(BUILD)/loop_test
BENCH := $(BUILD)/logic_bench
RESET := $(BUILD)/reset_test.vvp

.PHONY: build run test bench reset clean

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

bench: $(BENCH)

$(BENCH): $(TOP_SOURCES) $(MODEL_SOURCES) $(wildcard $(MODEL)/include/crevo/*.hpp) logic_bench.cpp
	@echo "logic: building $(BENCH)"
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j $(JOBS) -Wall --public-flat-rw \
		-CFLAGS "-std=c++17 -O2 -I$(MODEL)/include" \
		--top-module crevo_top --Mdir $(BUILD)/bench_obj -o $(BENCH) \
		$(TOP_SOURCES) $(MODEL_SOURCES) $(abspath logic_bench.cpp) > $(BUILD)/bench_verilator.log 2>&1 \
		|| (tail -30 $(BUILD)/bench_verilator.log; exit 1)
	@echo "logic: bench built"

reset: $(RESET)

# Icarus warns that it makes some processes sensitive to whole vectors, which is harmless here
$(RESET): $(TOP_SOURCES) reset_test.sv
	@echo "logic: building $(RESET) with Icarus"
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $(RESET) $(abspath reset_test.sv) \
		$(filter-out $(RTL)/crevo_core.sv,$(TOP_SOURCES)) > $(BUILD)/iverilog.log 2>&1 \
		|| (cat $(BUILD)/iverilog.log; exit 1)

clean:
	rm -rf $(BUILD)
