PYTHON ?= python3
VENV := build/venv
DOC_VENV := build/venv-doc
CONFIG := signoff/daric.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup test system bench signoff signoff-core signoff-spread results-table crossings spread-compare layout cosim clean

$(VENV)/ready: requirements-test.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-test.txt
	touch $@

setup: $(VENV)/ready
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

system: setup layout cosim
	signoff sim $(CONFIG) system --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=clocks CORNER=ss_cold
bench: setup layout cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# once outside CI, recorded in doc/crossings.rst
crossings: setup layout cosim
	$(PYTHON) bench/crossings.py

# nested release against two clock slips at tt, recorded in doc/spread_compare.rst
spread-compare: setup layout
	$(PYTHON) bench/spread_compare.py

# test charge of the injector and two MOS alternatives at the corners, recorded in
# doc/selftest_charge.rst
.PHONY: selftest-charge
selftest-charge: setup
	$(PYTHON) bench/selftest_charge.py

# common-mode step of the sense nodes with the sensor's rest capacitance at 0.4 and 0.6 pF, at
# the corners, recorded in doc/ccm_rest.rst
.PHONY: ccm-rest
ccm-rest: setup
	$(PYTHON) bench/ccm_rest.py

# long records through the real-number model at the four corners, recorded in doc/model_records.rst;
# the model bench adds its offset conditions and noise runs for them
.PHONY: model-records
model-records: setup layout
	$(PYTHON) model/long_records.py

layout: build/layout/core.gds

# the control logic as the system deck's d_cosim loads it
cosim: build/cosim/daric_cosim.vvp

build/cosim/daric_cosim.vvp: bench/logic/daric_cosim.sv rtl/daric_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/layout/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

signoff: setup layout cosim
	signoff run $(CONFIG)

# the drawn core alone, and the rows on mismatch samples, as CI runs them beside daric
signoff-core: setup layout
	signoff run signoff/core.toml

signoff-spread: setup layout
	signoff run signoff/spread.toml

# the results table in README.md, from the report.json that each signoff run leaves
results-table:
	$(PYTHON) doc/results_table.py README.md

.PHONY: flow
# control logic through the stock OpenROAD flow, with a picture of the routed block
flow:
	$(PYTHON) flow/run.py build/flow --image build/flow/daric_ctrl_routed.png

# the runs behind the datasheet's figures and plots, one bench and corner a folder
DATASHEET_RUNS := build/datasheet
.PHONY: datasheet-runs plots
datasheet-runs: setup layout cosim
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) system --corner $$corner --out $(DATASHEET_RUNS)/system_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) stability --corner tt --out $(DATASHEET_RUNS)/stability_tt
	signoff sim $(CONFIG) noise --corner tt --out $(DATASHEET_RUNS)/noise_tt

# doc/plot_*.png from the datasheet runs, the spread comparison and the model records
$(DOC_VENV)/ready: requirements-doc.txt
	$(PYTHON) -m venv $(DOC_VENV)
	$(DOC_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	touch $@

plots: $(DOC_VENV)/ready
	$(DOC_VENV)/bin/python doc/plots.py $(DATASHEET_RUNS)

clean:
	rm -rf build
