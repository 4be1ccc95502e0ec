# Arran build and test
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all generated check-generated convert test pytest signoff crossings dc-mismatch clean

all: generated cosim layout

include rtl/Makefile.inc

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) cells/make_cdac.py
	$(PYTHON) benches/make_dc_input.py

check-generated: generated
	git diff --exit-code -- cells/arran_cdac.spice benches/dc_input.inc

# convert a few inputs at typical and print each code as it comes
convert: all
	$(PYTHON) benches/convert.py

test: check-generated pytest rtl-test rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run signoff/arran.toml

# block benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) benches/crossings.py

# whole converter's DC set over mismatch samples at tt and ss_cold, outside CI
dc-mismatch: all
	$(PYTHON) benches/dc_mismatch.py --samples 8 --corners tt,ss_cold

# comparator offset over 200 fixed-seed samples at tt, outside CI
OFFSET_JOBS ?= 3
.PHONY: offset-200
offset-200:
	$(SIGNOFF) sim signoff/arran.toml offset --corner tt --samples 200 -j $(OFFSET_JOBS) --out build/offset-200
	$(PYTHON) benches/offset_stats.py build/offset-200/spec/values.csv tt 200

# comparator core layout, drawn with the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_PDK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png rules
layout:
	KLAYOUT_PATH=$(KLAYOUT_PDK) $(KLAYOUT) -zz -r layout/comparator.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PDK) $(KLAYOUT) -zz -r layout/png.py

# LU.b and wide-metal spacing measured on the drawn core
rules: layout
	$(KLAYOUT) -b -r layout/rules.py

clean:
	rm -rf build
