CORNER ?= tt
FRAC ?= 0x000400
BREAKPOINT ?= 0
KINK ?=
VENV := build/venv
PYTHON := $(VENV)/bin/python
APT_PACKAGES := make patch rsync python3-venv time
PIP_PACKAGES := numpy pytest

.PHONY: setup test loop spurs quantizer-spurs budget layout datasheet tables signoff cpu bench clean

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done:
	@missing=""; for package in $(APT_PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	@for tool in ngspice iverilog verilator yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PIP_PACKAGES)
	touch $@

# TESTS
test: setup lint
	$(PYTHON) -m pytest -q tests

# LOOP ON TRANSISTORS
loop: setup
	$(PYTHON) -m guarsyn.loopbench loop --corner $(CORNER)

# ONE BLOCK BENCH, e.g. make bench DECK=benches/cp_dc.spice CORNER=ss
bench: setup
	$(PYTHON) scripts/rundeck.py $(DECK) $(CORNER)

# MODEL SPURS FOR ONE WORD, fitted pump and then beta 1.5 with tracking on and off
spurs: setup
	$(PYTHON) -m guarsyn.modelbench spurs --frac $(FRAC) $(if $(PARAMS),--parameters $(PARAMS))

# QUANTIZER SPURS WITHOUT THE LOOP
quantizer-spurs: setup
	$(PYTHON) -m guarsyn.qspurs --frac $(FRAC) --breakpoint $(BREAKPOINT) $(if $(KINK),--kink $(KINK))

# QUANTIZER TABLES (about an hour on one core)
tables: setup
	$(PYTHON) -m guarsyn.gen_tables

# JITTER BUDGET AT ONE CORNER, on build/fit/CORNER unless PARAMS= names a fitted file
budget: setup $(VENV)/.plot
	$(PYTHON) -m guarsyn.budget --corner $(CORNER) $(if $(PARAMS),--parameters $(PARAMS)) \
	  --plot doc/plots/phase_noise_$(CORNER).png

$(VENV)/.plot: $(VENV)/.done
	$(PYTHON) -m pip install -q matplotlib
	touch $@

# NOT BUILT YET
layout:
	@echo "layout: the drawn PFD and pump are not built yet (pending item layout_pfdcp)" >&2; exit 2

datasheet:
	@echo "datasheet: not built yet (pending item datasheet)" >&2; exit 2

# SIGN-OFF
signoff: setup
	/usr/bin/time -o build/signoff.time -f "cpu_user_s = %U cpu_system_s = %S wall_s = %e" \
	  signoff run -j $$(( $$(nproc) + 1 )) signoff/guarsyn.toml | tee build/signoff.log

# CPU BY BENCH AND RUN OF THE LAST SIGN-OFF
cpu: setup
	$(PYTHON) scripts/cputable.py

clean:
	rm -rf build

# LOGIC
.PHONY: lint logic

RTL := $(sort $(wildcard rtl/*.sv))

lint:
	@for module in $(basename $(notdir $(RTL))); do \
	  verilator --lint-only -Wall -Irtl --top-module $$module $(RTL) || exit 1; done
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang -I rtl $(RTL) --top guarsyn_logic; synth -top guarsyn_logic; tee -o build/logic/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ cells$$" build/logic/synth_stat.txt

logic: setup
	$(PYTHON) -m guarsyn.logicbench
	$(PYTHON) -m pytest -q tests/test_logic_reset.py tests/test_logic_band_search.py tests/test_logic_gain_cal.py \
	  tests/test_logic_pump_trim.py tests/test_logic_tracker.py tests/test_logic_sequence.py tests/test_logic_count_window.py

# REAL-NUMBER MODEL
.PHONY: model model-speed
model: setup
	$(PYTHON) -m guarsyn.model build --logic rtl

model-speed: setup
	$(PYTHON) -m guarsyn.model speed
