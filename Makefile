SHELL := /bin/bash
# LECTO: the column's simulations, layout, tests and sign-off.
#   make sim CORNER=ss TEMP=70 VDD=1.62   the column's step bench in ngspice: each channel's T_R, O_R, flag time
#   make layout                           draws the four-channel core (build/gds/lecto_core.gds) and its PNG
#   make lvs                              signoff's DRC and LVS of the drawn core
#   make pex                              extracts the core (capacitance) and re-runs the step bench on it
#   make test                             pytest, the layout, both signoff runs, then the pending list
# Both README commands (make sim, make test) set up what they need: a Python venv in build/venv with
# the packages the project imports. ngspice, Magic, netgen, signoff and the sky130A kit come with the
# machine; tools/sim.py and .ci/run say which one is missing.
# Targets of later issues (testmode, model, datasheet) stop with a message.

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
VENV := build/venv
PY := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib klayout
# signoff runs the post scripts as `python3 ...`: the venv's comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORE_GDS := build/gds/lecto_core.gds

.PHONY: sim test venv pytest layout lvs pex signoff signoff-core signoff-column pending testmode model datasheet

venv: $(VENV)/.installed
$(VENV)/.installed:
	@command -v python3 >/dev/null || { echo "make: python3 is needed to build the venv" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	@touch $@

sim: venv
	$(PY) tools/sim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

pytest: venv
	$(PY) -m pytest -q tests

layout: venv
	$(PY) layout/core.py

lvs: layout
	signoff run signoff/lecto_core.toml --only drc,lvs

pex: layout
	signoff extract signoff/lecto_core.toml lecto_core
	$(PY) tools/sim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --core build/extracted/lecto_core.spice

# signoff's exit code is the verdict's (0 for PASS and OPEN); its last line is the verdict.
signoff-core: layout
	@mkdir -p build
	signoff run signoff/lecto_core.toml 2>&1 | tee build/signoff_core.log; exit $${PIPESTATUS[0]}

signoff-column: layout
	@mkdir -p build
	signoff run signoff/lecto.toml 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

signoff: signoff-core signoff-column

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# pytest and the two sign-offs run side by side (the column's takes the longest; signoff shares out
# the cores within each run); a failure in any of them fails make test.
test:
	$(MAKE) -j3 pytest signoff-core signoff-column
	@$(MAKE) --no-print-directory pending
	@echo "---- verdicts ----"
	@echo "lecto_core: $$(tail -n 1 build/signoff_core.log)"
	@echo "lecto:      $$(tail -n 1 build/signoff.log)"

testmode model datasheet:
	@echo "make $@: not built yet; it comes with a later issue (see signoff/pending)" >&2
	@exit 1
