PYTHON ?= python3
CONFIG := signoff/thrensa.toml

.PHONY: all test search trim sweep thresholds plots signoff write clean

all: test

test:
	$(PYTHON) -m pytest -q tests

search:
	$(PYTHON) -m thrensa.search

thresholds:
	$(PYTHON) -m thrensa.thresholds

trim:
	$(PYTHON) -m thrensa.trim_corners

sweep:
	$(PYTHON) -m thrensa.write_corners

plots:
	$(PYTHON) -m thrensa.plots

write:
	signoff sim $(CONFIG) write --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
