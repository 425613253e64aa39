SHELL := /bin/bash
# LECTO: the column's simulations, tests and sign-off.
#   make sim CORNER=ss TEMP=70 VDD=1.62   step bench in ngspice: each channel's T_R, O_R and flag time
#   make test                             pytest, then signoff run, then the pending list
#   make layout lvs                       draws the core (klayout.db) and runs its DRC and LVS
# Targets of later issues (testmode, model, pex, datasheet) stop with a message.

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
PYTHON ?= python3
SIGNOFF_LOG := build/signoff.log

.PHONY: sim test pytest signoff pending testmode model layout lvs pex datasheet

sim:
	$(PYTHON) tools/sim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's exit code is the verdict's (0 for PASS and OPEN); its last line is the verdict.
signoff:
	@mkdir -p build
	signoff run signoff/lecto.toml 2>&1 | tee $(SIGNOFF_LOG); exit $${PIPESTATUS[0]}

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The drawn core: layout/core.py writes build/gds/lecto_core.gds and doc/lecto_core_layout.png;
# lvs runs the drawn checks (KLayout's and Magic's DRC, netgen's LVS) of signoff/lecto_core.toml.
layout:
	$(PYTHON) layout/core.py

lvs: layout
	signoff run signoff/lecto_core.toml --only drc,lvs

test: pytest signoff pending
	@echo "---- verdict ----"
	@tail -n 1 $(SIGNOFF_LOG)

testmode model pex datasheet:
	@echo "make $@: not built yet; it comes with a later issue (see signoff/pending)" >&2
	@exit 1
