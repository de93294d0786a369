CONFIG := signoff/krevan.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORES ?= $(shell nproc)

.PHONY: sim test pytest signoff tables plots pending layout layout_plot

# MAIN JOB
sim:
	signoff sim $(CONFIG) residue --corner tt
	signoff sim $(CONFIG) power --corner tt
	signoff sim $(CONFIG) subadc --corner tt

# TESTS
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) -j $(CORES)
	signoff run signoff/mdac_core.toml -j $(CORES)

pending:
	@echo "Pending (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

# GENERATED FILES
tables:
	$(PYTHON) sizing/sweep.py

# LAYOUT
# The picture is committed and made from the GDS that the script writes
layout:
	$(PYTHON_EXE) layout/mdac_core.py

layout_plot:
	$(PYTHON_EXE) layout/mdac_core.py --plot
