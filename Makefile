# Arran build and test
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PYTHON ?= $(if $(wildcard $(ROOT)/build/venv/bin/python),$(ROOT)/build/venv/bin/python,python3)
SIGNOFF ?= signoff

.PHONY: all generated check-generated convert test pytest signoff crossings dc-mismatch clean venv

all: generated cosim layout flow

# Python for the tests, the model and the controller bench
VENV := $(ROOT)/build/venv

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q pytest cocotb==2.1.0
	touch $@

include rtl/Makefile.inc

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) cells/make_cdac.py
	$(PYTHON) cells/make_switchbank.py
	$(PYTHON) benches/make_dc_input.py

check-generated: generated
	git diff --exit-code -- cells/arran_cdac.spice cells/arran_switchbank.spice benches/dc_input.inc

# convert a few inputs at typical on the drawn leaves' extractions and print each code as it comes
convert: all
	$(SIGNOFF) extract signoff/arran.toml
	$(PYTHON) benches/convert.py

test: check-generated pytest rtl-test rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed once all have ended.
SIGNOFF_CONFIGS := comparator drawn arran

signoff: all
	@mkdir -p build
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff: run signoff/$$config.toml"; \
		$(SIGNOFF) run signoff/$$config.toml > build/signoff-$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff: signoff/$$config.toml"; cat build/signoff-$$config.log; \
	done; \
	exit $$status

# block benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) benches/crossings.py

# whole converter's DC set over mismatch samples at tt and ss_cold, outside CI
dc-mismatch: all
	$(PYTHON) benches/dc_mismatch.py --samples 8 --corners tt,ss_cold

# DC set against VREF's source resistance at tt and ss_cold, outside CI
VREF_JOBS ?= 4
.PHONY: vref-sweep
vref-sweep: all
	$(PYTHON) benches/vref_sweep.py --cores $(VREF_JOBS)

# comparator offset over 200 fixed-seed samples at tt, outside CI
OFFSET_JOBS ?= 3
.PHONY: offset-200
offset-200:
	$(SIGNOFF) sim signoff/arran.toml offset --corner tt --samples 200 -j $(OFFSET_JOBS) --out build/offset-200
	$(PYTHON) benches/offset_stats.py build/offset-200/spec/values.csv tt 200

# the same over 30 samples where the preamp gain is least: ss at 1.08 V and 100 C, outside CI
.PHONY: offset-slow-hot
offset-slow-hot:
	$(SIGNOFF) sim signoff/arran.toml offset --corner ss_cold --at temp=100 --samples 30 -j $(OFFSET_JOBS) --out build/offset-slow-hot
	$(PYTHON) benches/offset_stats.py build/offset-slow-hot/spec/values.csv "ss_cold temp=100.0" 30

# drawn leaves, from the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_PDK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# one script a drawn leaf, each writing build/layout/CELL.gds
LAYOUT_SCRIPTS := $(addprefix layout/,comparator.py cdac.py sampler.py switchbank.py sequencer.py \
	pdbuf.py clkgate.py outinv.py)

.PHONY: layout layout-png rules
# The kit's PCell library, loaded at every KLayout start, writes its preprocessed code to
# fixed file names in the temporary directory and deletes them, so two KLayout runs at once
# (fault copies built side by side) lose each other's files and the library fails to
# register. A recipe that runs KLayout with the kit starts with KIT_TMP, which gives it a
# temporary directory of its own, removed on exit, and runs each script with KLAYOUT_KIT.
KIT_TMP = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT
KLAYOUT_KIT = TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PDK) $(KLAYOUT) -zz -r

layout:
	@$(KIT_TMP) && for script in $(LAYOUT_SCRIPTS); do \
		$(KLAYOUT_KIT) $$script || exit 1; \
	done

layout-png: layout
	@$(KIT_TMP) && $(KLAYOUT_KIT) layout/png.py && \
	ARRAN_GDS=build/layout/arran_cdac.gds ARRAN_PNG=doc/cdac_layout.png $(KLAYOUT_KIT) layout/png.py

# LU.b and wide-metal spacing measured on every drawn leaf; the array alone has no devices
PASSIVE_CELLS := arran_cdac

rules: layout
	@for script in $(LAYOUT_SCRIPTS); do \
		cell=arran_$$(basename $$script .py); \
		passive=$$(case " $(PASSIVE_CELLS) " in *" $$cell "*) echo 1;; *) echo 0;; esac); \
		ARRAN_GDS=build/layout/$$cell.gds ARRAN_PASSIVE=$$passive $(KLAYOUT) -b -r layout/rules.py \
			|| exit 1; \
	done

clean:
	rm -rf build

# datasheet plots from the wake and model runs at tt, drawn with matplotlib from a venv of their own
PLOTS_VENV := build/plots-venv

$(PLOTS_VENV)/installed:
	python3 -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install matplotlib
	touch $@

.PHONY: plots
plots: all $(PLOTS_VENV)/installed
	$(SIGNOFF) sim signoff/arran.toml wake_sleep --corner tt --out build/plots/wake
	$(SIGNOFF) sim signoff/arran.toml model --corner tt --out build/plots/model
	$(PLOTS_VENV)/bin/python doc/plots.py --wake build/plots/wake --model build/plots/model

# controller bench against the model in cocotb, and the controller through the stock flow
.PHONY: logic flow
logic:
	$(PYTHON) benches/logic.py

# The flow and asleep benches read the routed controller from build/flow.
FLOW_WORK := $(ROOT)/build/flow
# The CDL is written last, so an older build without it reruns the flow
FLOW_RESULT := $(FLOW_WORK)/arran_sar.cdl
FLOW_CORES ?= $(shell nproc)

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(RTL_SOURCES) $(wildcard $(ROOT)/flow/*)
	rm -rf $(FLOW_WORK) && mkdir -p $(ROOT)/build
	NUM_CORES=$(FLOW_CORES) $(ROOT)/flow/run.sh $(FLOW_WORK) > $(ROOT)/build/flow.log 2>&1 \
		|| { tail -n 40 $(ROOT)/build/flow.log; exit 1; }
	@echo "flow: routed controller in $(FLOW_WORK)"
