# Motnull ADC
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all build staircase test signoff unit pending clean

all: build

include rtl/rtl.mk

build: cosim
	$(PYTHON) tools/gen_cdac.py --check

# main job: the whole converter at tt on the default staircase
staircase: build
	signoff sim signoff/adc.toml staircase --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/adc.toml

pending:
	@cat signoff/pending

test: build unit logic reset signoff

clean:
	rm -rf build
