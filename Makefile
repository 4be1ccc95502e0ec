# Arran build and test
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all generated check-generated test pytest signoff clean

all: generated cosim

include rtl/Makefile.inc

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) cells/make_cdac.py
	$(PYTHON) benches/make_dc_input.py

check-generated: generated
	git diff --exit-code -- cells/arran_cdac.spice benches/dc_input.inc

test: check-generated pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/arran.toml

clean:
	rm -rf build
