PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/thrensa.toml

.PHONY: all layout picture test search trim sweep crossings thresholds codes buffer-codes plots signoff write model-sweep offset-samples clean

all: test

test:
	$(PYTHON) -m pip install -q pytest numpy
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/core.py

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

search:
	$(PYTHON) -m thrensa.search

thresholds:
	$(PYTHON) -m thrensa.thresholds

trim:
	$(PYTHON) -m thrensa.trim_corners

sweep:
	$(PYTHON) -m thrensa.write_corners

crossings:
	$(PYTHON) -m thrensa.crossings

codes:
	$(PYTHON) -m thrensa.codes

buffer-codes:
	$(PYTHON) -m thrensa.buffer_codes

model-sweep:
	$(PYTHON) -m thrensa.model_sweep

offset-samples:
	$(PYTHON) -m thrensa.offset_samples

plots:
	$(PYTHON) -m thrensa.plots

write: layout
	signoff sim $(CONFIG) write --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
