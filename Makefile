PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/daric.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup test system bench signoff crossings spread-compare layout clean

$(VENV)/ready: requirements-test.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-test.txt
	touch $@

setup: $(VENV)/ready
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

system: setup
	signoff sim $(CONFIG) system --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=clocks CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# once outside CI, recorded in doc/crossings.rst
crossings: setup layout
	$(PYTHON) bench/crossings.py

# nested release against two clock slips at tt, recorded in doc/spread_compare.rst
spread-compare: setup layout
	$(PYTHON) bench/spread_compare.py

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
