# Crevo

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build unit logic signoff test loop plots clean

all: build

setup:
	bash scripts/setup.sh

build: setup
	$(MAKE) -C tests/logic build
	bash benches/build_cosim.sh build/cosim rtl/crevo_cosim_params.svh

unit: setup
	$(PYTHON) -m pytest -q tests/unit

logic: build
	$(MAKE) -C tests/logic run

signoff: build
	bash scripts/signoff.sh $(CONFIGS)

test: setup
	bash scripts/test.sh

loop: build
	signoff sim signoff/crevo.toml loop --corner tt

plots: setup
	$(PYTHON) doc/plots/lock_transient.py build/signoff/crevo doc/plots/lock_transient.png

clean:
	rm -rf build
