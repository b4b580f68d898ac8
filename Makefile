PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanderling.toml

.PHONY: all sim test pytest signoff sizing dac clean

all: logic

include logic.mk

# DESIGN
sizing:
	$(PYTHON) -m sizing

dac:
	$(PYTHON) circuit/gen_dac.py

# SIMULATION
sim: logic
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt

# CHECKS
pytest: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
