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

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
VENV := build/venv
PY := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib klayout
# signoff runs the post scripts as `python3 ...`: the venv's comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORE_GDS := build/gds/lecto_core.gds

.PHONY: sim test venv pytest layout lvs pex signoff signoff-core signoff-column pending testmode model datasheet schematic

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

pex: extract
	$(PY) tools/sim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --core $(EXTRACTED)

# signoff's exit code is the verdict's (0 for PASS and OPEN); its last line is the verdict.
signoff-core: layout
	@mkdir -p build
	signoff run signoff/lecto_core.toml 2>&1 | tee build/signoff_core.log; exit $${PIPESTATUS[0]}

signoff-column: layout build/cosim/lecto_selftest.vvp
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

# ---- the Verilog-A model (model/) ----
# make model CORNER=tt TEMP=27 VDD=1.8: fits model/lecto_channel.va (OpenVAF) to block benches of the
# core as extracted (make extract, below), which it names,
# compares its T_R and flag decisions with the transistors', then plays tests/cases/scene_10s.csv
# through eight model channels and its first second through the transistors' column, with both
# run times (the transistors' second took 7 to 9 minutes on one core in the runs of 2026-12-21).
# The core is drawn and extracted first (a few seconds; `signoff extract` writes
# build/extracted/lecto_core.spice), so the fit reads the extracted core's cells on a clean clone too.
MODEL_RUN = build/model/$(CORNER)_$(TEMP)C_$(VDD)V
EXTRACTED := build/extracted/lecto_core.spice
.PHONY: extract
extract: layout
	signoff extract signoff/lecto_core.toml lecto_core
	@test -f $(EXTRACTED) || { echo "make extract: signoff extract wrote no $(EXTRACTED)" >&2; exit 1; }

model: venv extract
	$(PY) model/bench.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --out $(MODEL_RUN)
	$(PY) model/scene.py $(MODEL_RUN)

# ---- the self-test sequencer: its RTL bench and its OpenROAD flow (rtl/, flow/) ----
# make rtl    the RTL bench (rtl/tb/, Icarus) at four sets of window lengths, the default 82,000
#             cycles a test among them, and `verilator --lint-only -Wall`: prints failures = N
# make flow   OpenROAD-flow-scripts on sky130hd, slow and fast corners (flow/), into build/flow,
#             about 4 minutes on two threads; then its slack, DRC, antenna and cell figures
.PHONY: rtl flow
rtl: venv
	$(PY) benches/selftest_rtl.py

flow: venv
	flow/run.sh
	$(PY) benches/selftest_flow.py

# ---- the test mode: the sequencer under d_cosim with the column (benches/testmode.sp) ----
# The sequencer and its d_cosim wrapper compiled by Icarus Verilog; benches/testmode.sp loads it
# from $$ROOT/build/cosim/ (ngspice's ivlng plug-in runs it).
COSIM_VVP := build/cosim/lecto_selftest.vvp
$(COSIM_VVP): rtl/lecto_selftest_cosim.sv rtl/lecto_selftest.sv
	@command -v iverilog >/dev/null || { echo "make: iverilog (Icarus Verilog) is needed for $@" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s lecto_selftest_cosim -o $@ $^

.PHONY: cosim
cosim: $(COSIM_VVP)

# make testmode CORNER=ff: the test-mode bench (the sequencer under d_cosim drives the column through
# the whole self-test, then SCAN_EN reads the pass map out) through `signoff sim`, at the sign-off
# corner of that process (signoff/lecto.limits.toml: tt; ss and sf at 0 C, 1.62 V, high R and C;
# ff and fs at 70 C, 1.98 V, low R and C), with both cores extracted by signoff from
# build/gds/lecto_core.gds (drawn first if missing). TEMP=.. and VDD=.. given on the command line move
# that corner's temperature and supply (0 to 70 C, 1.62 to 1.98 V). It prints the bench's figures and
# the pass map (channel 0 first; 255 when every channel passed). About 12 minutes a corner.
TM_CORNERS := tt:tt ss:ss_cold sf:sf_cold ff:ff_hot fs:fs_hot
TM_CORNER = $(patsubst $(CORNER):%,%,$(filter $(CORNER):%,$(TM_CORNERS)))
TM_AT = $(if $(filter command line,$(origin TEMP)),--at temp=$(TEMP)) $(if $(filter command line,$(origin VDD)),--at vdd=$(VDD))
TM_OUT = build/testmode/$(TM_CORNER)$(if $(filter command line,$(origin TEMP)),_$(TEMP)C)$(if $(filter command line,$(origin VDD)),_$(VDD)V)
testmode: venv $(COSIM_VVP)
	@test -n "$(TM_CORNER)" || { echo "make testmode: unknown CORNER '$(CORNER)': use one of tt ss ff sf fs" >&2; exit 1; }
	@awk -v t='$(TEMP)' -v v='$(VDD)' 'BEGIN { n = "^[0-9]+([.][0-9]*)?$$"; \
	  exit !(t ~ n && v ~ n && t >= 0 && t <= 70 && v >= 1.62 && v <= 1.98) }' || \
	  { echo "make testmode: TEMP=$(TEMP) VDD=$(VDD) outside the specification's 0 to 70 C and 1.62 to 1.98 V" >&2; exit 1; }
	@test -f $(CORE_GDS) || $(MAKE) --no-print-directory layout
	@mkdir -p $(TM_OUT)
	signoff sim signoff/lecto.toml testmode --corner $(TM_CORNER) $(TM_AT) --out $(TM_OUT) 2>&1 | tee $(TM_OUT).log; \
	  status=$${PIPESTATUS[0]}; \
	  echo "---- make testmode CORNER=$(CORNER) (signoff corner $(strip $(TM_CORNER) $(TM_AT))): the pass map ----"; \
	  grep -h "^# " $(TM_OUT)/spec/testmode/*/post.log || echo "no pass map: see $(TM_OUT)/spec/testmode" >&2; \
	  exit $$status

# ---- the datasheet (doc/datasheet.md) ----
# tools/datasheet.py writes doc/datasheet.md and doc/plots/*.png from the last sign-off runs in this
# tree (build/signoff/lecto and build/signoff/lecto_core); on a clean tree it first runs both sign-offs
# (make signoff, about an hour on 8 cores). `make schematic` adds the schematic column: every bench
# of the column simulated with its schematics (signoff sim --schematic, 10 seeds where a row has
# seeds), in build/schematic.
SCHEMATIC_RUN := build/schematic
build/signoff/lecto/report.json build/signoff/lecto_core/report.json:
	$(MAKE) signoff

schematic: venv
	signoff sim signoff/lecto.toml $(shell $(PY) tools/datasheet.py --list-benches) --schematic --samples 10 --out $(SCHEMATIC_RUN)

datasheet: venv build/signoff/lecto/report.json build/signoff/lecto_core/report.json
	$(PY) tools/datasheet.py $(if $(wildcard $(SCHEMATIC_RUN)/spec/values.csv),--schematic $(SCHEMATIC_RUN))
