# Motnull ADC
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all deps build staircase test signoff unit pending blocks clean crossings powerup sine plots

CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blk_*.sp) benches/cp1.sp

all: build

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

build: cosim layout
	$(PYTHON) tools/gen_cdac.py --check

# main job: the whole converter at tt on the default staircase
staircase: build
	signoff sim signoff/adc.toml staircase --corner tt
	@$(PYTHON) benches/measure.py table build/signoff/adc.sim.staircase/spec/staircase/tt

# block testbenches at one corner (not sign-off rows): make blocks CORNER=ss_cold
blocks:
	@status=0; for deck in $(BLOCK_BENCHES); do $(PYTHON) tools/blockbench.py $$deck --corner $(CORNER) || status=1; done; exit $$status

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole; a failed one fails the target after the rest ran
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside CI: one bench at the crossed corners, the power-up run and the sine
CROSSED_CORNERS := ss_hot_low,ss_cold_high,ff_hot_low,ss_cold_rclow,ff_hot_rchigh,sf,fs
CROSSING_BENCHES := startup loop settle stress decision trim

crossings: build
	signoff sim runs/extra.toml $(CROSSING_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossings

powerup: build
	signoff sim runs/extra.toml powerup --corner $(CORNER) --out build/powerup/$(CORNER)

sine: build
	signoff sim runs/extra.toml sine --corner tt --out build/sine

# datasheet plots from the run folders of a sign-off run, and the layouts
RUNS ?= build/signoff/adc/spec
PYTHON_EXE ?= python3

plots: layout
	$(PYTHON) tools/plots.py $(RUNS)
	$(PYTHON_EXE) layout/render.py

pending:
	@cat signoff/pending

test: build unit logic reset signoff

clean:
	rm -rf build
