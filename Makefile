CONFIG := signoff/krevan.toml
CORE := signoff/mdac_core.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORES ?= $(shell nproc)
CROSSED := sf,fs,ff_hot_low,ss_bcs,ff_wcs

.PHONY: sim test deps pytest layout layout_plot signoff pending tables crossed

# MAIN JOB
sim: deps layout
	signoff sim $(CONFIG) residue power subadc --corner tt --samples 0 -j $(CORES)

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

# LOGIC FLOW
.PHONY: flow

flow:
	flow/run.sh
