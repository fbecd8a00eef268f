# Crevo

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build model model-test unit logic logic-bench signoff test loop loop-blocks bench-cpu tdc-samples crossings plots clean
.PHONY: pushing-split pushing-parts

all: build

setup:
	bash scripts/setup.sh

build: setup model
	$(MAKE) -C tests/logic build
	bash benches/build_cosim.sh build/cosim rtl/crevo_cosim_params.svh

model:
	$(MAKE) -C model all

model-test:
	$(MAKE) -C model test

unit: setup
	$(PYTHON) -m pytest -q tests/unit

logic: build
	$(MAKE) -C tests/logic run

# The logic bench on its own, for a look at its cases. Its figures are judged by signoff alone.
logic-bench: setup
	bash benches/logic/logic.sh

signoff: build
	bash scripts/signoff.sh $(CONFIGS)

test: setup
	bash scripts/test.sh

loop: build
	signoff sim signoff/crevo.toml loop --corner tt

# The loop bench's short decks alone: DCO presets, TDC step and counter delay (CORNER=ss for another corner)
loop-blocks: build
	signoff sim benches/loop/blocks.toml loop_blocks --corner $(CORNER) --out build/loop_blocks/$(CORNER)

# Minutes of each bench in the last sign-off run
bench-cpu: setup
	$(PYTHON) scripts/bench_cpu.py build/signoff/crevo

# The TDC's half-step ramp in the eight mismatch samples of the typical corner
tdc-samples: setup
	signoff sim signoff/crevo.toml tdc_ramp --corner tt --samples 8 --out build/tdc_samples -j 2

# Each block's shortest bench at the crossings of benches/crossings.toml, recorded in doc/crossings.md
CROSSING_BENCHES := divider lo_buffer ref_buffer counter tdc dco
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives
# The counter bench carries the retime's CKR2 rows, which are run at every crossing of supply and
# temperature with typical, slow and fast transistors
COUNTER_CORNERS := $(CROSSING_CORNERS),tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_high

crossings: build
	@missed=""; for bench in $(CROSSING_BENCHES); do \
		corners="$(CROSSING_CORNERS)"; if [ "$$bench" = counter ]; then corners="$(COUNTER_CORNERS)"; fi; \
		echo "crossings: $$bench at $$corners"; \
		signoff sim benches/crossings.toml $$bench --corner $$corners --samples 0 --out build/crossings/$$bench -j 2 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: missed a row or failed:$$missed"; exit 1; fi; \
	echo "crossings: every row met"

# Pushing diagnostics on one corner folder of a model bench run, for example
# make pushing-split CORNER=ss MODEL_RUN=build/signoff/crevo
MODEL_RUN ?= build/signoff/crevo
CORNER ?= tt

pushing-split: setup
	$(PYTHON) benches/model/dco_pushing.py $(MODEL_RUN)/spec/model/$(CORNER) build/pushing_split/$(CORNER)

pushing-parts: setup
	$(PYTHON) benches/model/pushing_parts.py $(MODEL_RUN)/spec/model/$(CORNER) build/pushing_parts/$(CORNER)

plots: setup
	$(PYTHON) doc/plots/lock_transient.py build/signoff/crevo doc/plots/lock_transient.png
	$(PYTHON) doc/plots/tuning_curves.py build/signoff/crevo doc/plots/tuning_curves.png
	$(PYTHON) doc/plots/phase_detector.py build/signoff/crevo doc/plots/phase_detector.png

clean:
	rm -rf build
