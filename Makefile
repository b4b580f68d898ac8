PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanderling.toml

.PHONY: all setup sim test pytest rules signoff sizing dac layout layout-images extract plots model datasheet clean

all: logic

# SET-UP
# The system and Python packages that the benches, tests and plots import. The
# check imports each Python package by name, so that a missing one stops the
# run before the first simulation.
APT_PACKAGES := make g++ patch rsync
PYTHON_PACKAGES := numpy scipy matplotlib pytest klayout

setup:
	@if command -v apt-get > /dev/null && [ "$$(id -u)" = 0 ]; then \
		DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(APT_PACKAGES) > /dev/null; \
	fi
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	$(PYTHON) -m sanderling.setup $(PYTHON_PACKAGES)

include logic.mk

# DESIGN
sizing:
	$(PYTHON) -m sizing

dac:
	$(PYTHON) circuit/gen_dac.py

# LAYOUT
# The drawn core goes to build/layout/ and is never committed.
DRAWN := dac ring mirror buffer rcosc
GDS := $(addprefix build/layout/sanderling_,$(addsuffix .gds,$(DRAWN)))

layout:
	for block in $(DRAWN); do $(PYTHON) -m layout.$$block || exit 1; done

# The DAC's extraction with its reference and base units merged back into the
# schematic's m-devices and its tied-off dummies dropped, so the transient
# benches carry the drawn wiring without 100 more transistors. The fingers of
# the ring's starvers and of the mirror's and buffer's devices are merged back
# into one device each, and the oscillator's copy units into the schematic's
# m-devices, which moves no figure. The jitter bench takes one ring stage
# from the reduced ring.
extract: layout
	$(SIGNOFF) extract layout/dac_extract.toml sanderling_dac
	$(PYTHON) -m layout.reduce build/extracted/sanderling_dac.spice circuit/sanderling_dac.spice \
		build/reduced/sanderling_dac.spice --cell sanderling_dac
	$(SIGNOFF) extract signoff/sanderling_ring.toml sanderling_ring
	$(PYTHON) -m layout.reduce build/extracted/sanderling_ring.spice circuit/sanderling_ring.spice \
		build/reduced/sanderling_ring.spice --cell sanderling_ring --parallel
	$(PYTHON) -m layout.stage build/reduced/sanderling_ring.spice build/reduced/sanderling_ring_stage.spice
	for block in mirror buffer; do \
		$(SIGNOFF) extract signoff/sanderling_$$block.toml sanderling_$$block && \
		$(PYTHON) -m layout.reduce build/extracted/sanderling_$$block.spice circuit/sanderling_$$block.spice \
			build/reduced/sanderling_$$block.spice --cell sanderling_$$block --parallel || exit 1; done
	$(SIGNOFF) extract signoff/sanderling_rcosc.toml sanderling_rcosc
	$(PYTHON) -m layout.reduce build/extracted/sanderling_rcosc.spice circuit/sanderling_rcosc.spice \
		build/reduced/sanderling_rcosc.spice --cell sanderling_rcosc

# The layout pictures in doc/ come from the drawn GDS.
layout-images: layout
	for block in $(DRAWN); do $(PYTHON) doc/layout_image.py build/layout/sanderling_$$block.gds doc/layout_$$block.png || exit 1; done

# LU.b and the wide-metal spacing rules, measured by our own script
rules: layout
	for gds in $(GDS); do $(PYTHON) -m layout.rules $$gds || exit 1; done

# The trim curve and the calibration transient come from the last signoff run.
plots:
	$(PYTHON) doc/plot_steps.py build/signoff/sanderling/spec/steps doc/frequency_vs_code.png
	$(PYTHON) doc/plot_calibration.py build/signoff/sanderling/spec/calibrate/tt 1.2 doc/calibration.png

# The datasheet's figures come from the last signoff run and the last make
# model run. RUN names the signoff run in words.
RUN ?= the last signoff run in build/signoff

datasheet:
	$(PYTHON) doc/make_datasheet.py doc/datasheet.in.md doc/datasheet.md --run "$(RUN)"

# SIMULATION
sim: setup logic extract
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt

# The model at every corner against the chain run at all 64 codes, with the
# reference-phase sweep, outside CI. About 11 CPU minutes a corner.
MODEL_CORNERS := tt slow fast
MODEL_JOBS ?= 3

model: logic extract
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I CORNER sh -c \
		'MODEL_FULL_TABLE=1 $(SIGNOFF) sim $(CONFIG) model --corner CORNER --samples 0 --out build/model/CORNER \
		> build/model.CORNER.log 2>&1 || { cat build/model.CORNER.log; exit 1; }'
	$(PYTHON) -m sanderling.records build/model doc/model.rst doc/model_vs_code.png

# The tracking loop on the whole circuit at tt, outside CI: calibration with
# TRACK high, then a supply ramp from 1.20 to 1.08 V until the tracker rests,
# with the counter's flops as XSPICE flops, after the counter check that
# compares their count with the kit flops'. About 26 us of simulated time,
# about four hours on one core. The record goes to doc/.
TRACKING_RUN ?= make tracking: the schematic with the extracted ring and DAC at tt, the logic in d_cosim and the counter's flops as XSPICE flops

.PHONY: tracking
tracking: setup logic extract
	$(SIGNOFF) sim bench/tracking.toml counter_check --corner tt --samples 0 --out build/counter_check
	$(SIGNOFF) sim bench/tracking.toml tracking --corner tt --samples 0 --out build/tracking
	$(PYTHON) -m sanderling.tracking build/tracking/spec/tracking/tt 1.2 doc/tracking "$(TRACKING_RUN)"

# Benches at the crossing corners, outside CI
CROSSING_JOBS ?= 1

.PHONY: crossings crossings-tracker
crossings: logic
	$(PYTHON) -m sanderling.crossings --jobs $(CROSSING_JOBS)

# The reference oscillator's and the envelope bench at the same crossings,
# written to doc/crossings_tracker.rst. About 25 CPU minutes.
crossings-tracker: setup logic extract
	$(PYTHON) -m sanderling.crossings --tracker --jobs $(CROSSING_JOBS)

# The envelope bench under the kit's mismatch at tt, slow and fast, outside CI:
# 10 draws and the nominal run at each corner, 33 runs of 4 to 5 CPU minutes,
# about 2.5 CPU hours or 50 minutes on three cores. The note is written even
# when a draw fails or misses, since it lists those, and the target then fails.
# ENVELOPE_CORNERS=tt with ENVELOPE_SAMPLES=2 makes a short trial, 3 runs.
ENVELOPE_JOBS ?= 3
ENVELOPE_SAMPLES ?= 10
ENVELOPE_CORNERS ?=
ENVELOPE_OUT := build/envelope_mismatch

.PHONY: envelope-mismatch
envelope-mismatch: setup logic extract
	@commit=$$(git describe --always --dirty); status=0; \
	$(SIGNOFF) sim bench/envelope_mismatch.toml envelope --samples $(ENVELOPE_SAMPLES) -j $(ENVELOPE_JOBS) \
		$(if $(ENVELOPE_CORNERS),--corner $(ENVELOPE_CORNERS)) --out $(ENVELOPE_OUT) || status=1; \
	$(PYTHON) -m sanderling.envelope_record $(ENVELOPE_OUT) doc/envelope_mismatch.rst \
		--samples $(ENVELOPE_SAMPLES) $(if $(ENVELOPE_CORNERS),--corners $(ENVELOPE_CORNERS)) \
		--run "make envelope-mismatch at commit $$commit" || status=1; \
	exit $$status

# CHECKS
pytest: logic
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, then the open items, whatever the verdict.
# Four runs at a time, so that the runs slow each other less on a shared
# machine. The whole run still ends well inside CI's time limit.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= 4

signoff: logic extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: setup
	$(MAKE) pytest rules signoff

clean:
	rm -rf build
