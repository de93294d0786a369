CONFIG := signoff/krevan.toml
CORE := signoff/mdac_core.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORES ?= $(shell nproc)
CROSSED := sf,fs,ff_hot_low,ss_bcs,ff_wcs

.PHONY: sim test deps pytest layout layout_plot signoff pending tables crossed converter

# MAIN JOB
sim: deps layout
	signoff sim $(CONFIG) converter residue power subadc model --corner tt --samples 0 -j $(CORES)

# TESTS
test: deps pytest signoff pending

deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CORE) -j $(CORES)
	signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "Pending (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

# LAYOUT
layout:
	$(PYTHON_EXE) layout/mdac_core.py

layout_plot:
	$(PYTHON_EXE) layout/mdac_core.py --plot

# CONVERTER ON TRANSISTORS AT TT
converter: deps layout
	signoff sim $(CONFIG) converter --corner tt --samples 0 -j 1 --out build/sim-converter

# RECORDED RUNS OUTSIDE CI
crossed: deps layout
	signoff sim benches/crossed.toml bias switch loops noise memory residue subadc \
		--corner $(CROSSED) --samples 0 -j $(CORES) --out build/crossed

# GENERATED FILES
tables:
	$(PYTHON) sizing/sweep.py

# CALIBRATION LOGIC
.PHONY: logic

logic: deps
	$(PYTHON) tb/bench.py logic

# MODEL
.PHONY: model

model: deps layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/sim-model

# DATASHEET
DATASHEET_RUNS := build/datasheet
SWEEP_PARAMETERS := $(DATASHEET_RUNS)/model/spec/model/tt/parameters.toml

.PHONY: datasheet sweep

datasheet: deps layout
	rm -rf $(DATASHEET_RUNS)
	signoff sim benches/datasheet.toml model --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/model
	mkdir -p $(DATASHEET_RUNS)/calib
	$(PYTHON) tb/bench.py calib --out $(DATASHEET_RUNS)/calib > $(DATASHEET_RUNS)/calib/bench.log
	cat $(DATASHEET_RUNS)/calib/bench.log
	signoff sim benches/datasheet.toml power_split --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/power
	$(PYTHON) datasheet/plots.py --runs $(DATASHEET_RUNS) --sweep doc/sweep_sndr.csv --out doc

# The sweep takes the tt parameters of the datasheet's model run and makes that run only if it is missing
sweep: deps $(SWEEP_PARAMETERS)
	$(PYTHON) datasheet/sweep.py $(SWEEP_PARAMETERS) --out doc/sweep_sndr.csv --work build/sweep

$(SWEEP_PARAMETERS): | layout
	signoff sim benches/datasheet.toml model --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/model
# LOGIC FLOW
.PHONY: flow

flow:
	flow/run.sh

# COMMON MODE AND GAIN MARGIN RECORDS (outside CI)
.PHONY: common_mode crossed_mismatch

# the stage's residue with the converter's input common mode at vcm +/- 30 mV
common_mode: deps layout
	signoff sim $(CONFIG) residue --corner tt,ss_hot,ff_cold --samples 0 --at incm=-0.03,0.03 \
		-j $(CORES) --out build/common_mode

# 30 mismatch samples of the residue at the hot, low-supply fast crossing
crossed_mismatch: deps layout
	signoff sim benches/crossed.toml residue --corner ff_hot_low --samples 30 -j $(CORES) --out build/crossed_mismatch
