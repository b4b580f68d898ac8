PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanderling.toml

.PHONY: all sim test pytest signoff sizing dac clean

all: logic

include logic.mk

# DESIGN
sizing:
	$(PYTHON) -m sizing

# The DAC holds the hand first cut while the robust program is infeasible.
DAC_UNITS ?= 32 24

dac:
	$(PYTHON) circuit/gen_dac.py --units $(DAC_UNITS)

# SIMULATION
sim: logic
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt

# CHECKS
pytest: logic
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, then the open items, whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
