PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanderling.toml

.PHONY: all sim test pytest signoff sizing dac plots clean

all: logic

include logic.mk

# DESIGN
sizing:
	$(PYTHON) -m sizing

# The DAC holds the hand first cut while the robust program is infeasible.
DAC_UNITS ?= 32 24

dac:
	$(PYTHON) circuit/gen_dac.py --units $(DAC_UNITS)

# The trim curve plot comes from the steps runs of the last signoff run.
plots:
	$(PYTHON) doc/plot_steps.py build/signoff/sanderling/spec/steps doc/frequency_vs_code.png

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
