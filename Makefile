# A distribution's python3 refuses pip installs into itself (PEP 668), so the project's packages
# go into a virtual environment under build/.
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/thrensa.toml

.PHONY: all venv layout picture test search search-double trim sweep crossings thresholds codes buffer-codes plots signoff write model-sweep offset-samples clean

all: test

venv: $(READY)

# Debian ships ensurepip apart, in python3-venv, and a venv made without it has no pip.
$(READY):
	python3 -m venv $(VENV) || { rm -rf $(VENV) && apt-get update -q && apt-get install -y -q python3-venv && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy
	touch $@

test: $(READY)
	$(PYTHON) -m pytest -q tests

# Without the tools' Python the layout scripts take klayout from PyPI into the virtual environment.
ifeq ($(PYTHON_EXE),)
layout picture: $(VENV)/klayout

$(VENV)/klayout: $(READY)
	$(PYTHON) -m pip install -q --disable-pip-version-check klayout
	touch $@
endif

layout:
	$(LAYOUT_PYTHON) layout/core.py
	$(LAYOUT_PYTHON) layout/output_buffer.py

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

search: $(READY)
	$(PYTHON) -m thrensa.search

search-double: $(READY)
	$(PYTHON) -m thrensa.search_double

thresholds: $(READY)
	$(PYTHON) -m thrensa.thresholds

trim: $(READY)
	$(PYTHON) -m thrensa.trim_corners

sweep: $(READY)
	$(PYTHON) -m thrensa.write_corners

crossings: $(READY)
	$(PYTHON) -m thrensa.crossings

codes: $(READY)
	$(PYTHON) -m thrensa.codes

buffer-codes: $(READY)
	$(PYTHON) -m thrensa.buffer_codes

model-sweep: $(READY)
	$(PYTHON) -m thrensa.model_sweep

offset-samples: $(READY)
	$(PYTHON) -m thrensa.offset_samples

plots: $(READY)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m thrensa.plots

write: layout
	signoff sim $(CONFIG) write --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
