# Motnull ADC
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all deps build staircase test signoff unit pending blocks clean

CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blk_*.sp) benches/cp1.sp

all: build

include rtl/rtl.mk
include layout/layout.mk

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

signoff: build
	signoff run signoff/adc.toml

pending:
	@cat signoff/pending

test: build unit logic reset signoff

clean:
	rm -rf build
