SHELL := /bin/bash
# gapass: `make` builds the default size from netlist to signed-off, extracted and re-simulated
# layout (the short form: spec.yaml's CI corners on both views and a 40-run Monte Carlo) and prints
# its table of figures; `make schematic-check` is the same spec check on the schematic view alone,
# before any layout; `make corners` and `make mc` are the full condition set; `make test` runs the
# tests. Each makes the venv on first use.

# The kit's LVS runner and Magic take paths as words: a checkout path with a space is refused here,
# before any tool runs, rather than failing later with a misleading "mismatch".
ifneq ($(words $(CURDIR)),1)
$(error gapass: the checkout path "$(CURDIR)" holds a space, which the kit's LVS runner and Magic cannot take; clone gapass into a path without spaces)
endif

SIZE    ?= dll-2mA
TOP     := ldo_$(subst -,_,$(SIZE))
B       ?= build/$(SIZE)
ifneq ($(words $(B)),1)
$(error gapass: the build folder "$(B)" holds a space; give B without spaces)
endif
S       := $(B)/schematic
C       := $(B)/corners
M       := $(B)/mc
REPORT  := reports/$(SIZE)
VENV    := .venv
PY      := $(VENV)/bin/python
PYTHON311 ?= $(shell command -v python3.11 || echo python3)
JOBS    ?= $(shell nproc)
# The unmet list the spec check holds the misses against (tests give a copy).
UNMET   ?= unmet.yaml
# FAULT=<name> plants one of gapass.layout's faults in the layout (tests build it into its own B=...)
FAULT   ?=
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SRC     := $(wildcard gapass/*.py gapass/cells/*.py gapass/benches/*.j2 gapass/benches/*/*.j2) spec.yaml design.yaml

# $(call spec_check,ARGS,DIR): the spec check of ARGS into DIR/check.txt; on a failure it prints
# the table and where it is, and make stops (the target, check.json, is deleted).
define spec_check
@$(PY) -m gapass.check $(1) --unmet $(UNMET) --out $@ > $(2)/check.txt; rc=$$?; \
if [ $$rc -ne 0 ]; then cat $(2)/check.txt; echo "make: the spec check failed (table: $(2)/check.txt)"; fi; \
exit $$rc
endef

.PHONY: all validate venv netlist layout layout-check drc lvs pex bench check schematic-check corners pexcompare mc perf unmet hand test clean
.DELETE_ON_ERROR:

# `make` with nothing left to do prints the last table again.
all: check
	@cat $(B)/check.txt
	@echo "(this table: $(B)/check.txt)"

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# spec.yaml and design.yaml are checked before any tool runs: one line naming file, size and key.
validate: | venv
	@$(PY) -m gapass.validate --size $(SIZE)

netlist: $(B)/$(TOP).spice
$(B)/$(TOP).spice $(B)/$(TOP).cdl: $(SRC) | validate venv
	$(PY) -m gapass.flow netlist --size $(SIZE) --outdir $(B)

layout: $(B)/$(TOP).gds
$(B)/$(TOP).gds: $(SRC) | validate venv
	$(PY) -m gapass.layout --size $(SIZE) --out $@ $(if $(FAULT),--fault $(FAULT),--report $(B)/layout.yaml)

# Layout checks on the GDS (gapass/layout_check.py): the guard rings around the EA and bias and the
# dummy ring around the pass array; every strap and cut array of the load path within the kit's
# current density, derated to 125 C (the straps record is written by the layout beside the GDS).
layout-check: $(B)/layout_check.ok
$(B)/layout_check.ok: $(B)/$(TOP).gds
	$(PY) -m gapass.layout_check rings --gds $< --size $(SIZE)
	$(PY) -m gapass.layout_check straps --gds $< --size $(SIZE) --straps $(B)/$(TOP).straps.json > $(B)/straps.txt \
	    || { grep -v '^ok ' $(B)/straps.txt; exit 1; }
	@tail -1 $(B)/straps.txt
	touch $@

# Sign-off gates: each stops make on a miss.
drc: $(B)/drc.ok
$(B)/drc.ok: $(B)/$(TOP).gds
	$(PY) -m gapass.signoff drc --gds $< --outdir $(B)/drc
	touch $@

lvs: $(B)/lvs.ok
$(B)/lvs.ok: $(B)/$(TOP).gds $(B)/$(TOP).cdl
	$(PY) -m gapass.signoff lvs --gds $< --cdl $(B)/$(TOP).cdl --outdir $(B)/lvs
	touch $@

# Extraction writes the full network (.pexfull.spice) and its reduced view (.pex.spice), on which
# every extracted bench runs (gapass/pexreduce.py says what it keeps; `make corners` compares them).
pex: $(B)/$(TOP).pex.spice
$(B)/$(TOP).pex.spice: $(B)/$(TOP).gds $(B)/layout_check.ok $(B)/drc.ok $(B)/lvs.ok
	$(PY) -m gapass.pex --gds $< --top $(TOP) --size $(SIZE) --outdir $(B)

# Short form: every bench at spec.yaml's CI corners, and the CI Monte Carlo, on both views.
bench: $(B)/figures.json
$(B)/figures_schematic.json: $(B)/$(TOP).spice
	$(PY) -m gapass.bench --netlist $< --subckt $(TOP) --size $(SIZE) --view schematic --jobs $(JOBS) --out $@
$(B)/figures_extracted.json: $(B)/$(TOP).pex.spice
	$(PY) -m gapass.bench --netlist $< --subckt $(TOP) --size $(SIZE) --view extracted --jobs $(JOBS) --out $@
$(B)/figures.json: $(B)/figures_schematic.json $(B)/figures_extracted.json
	$(PY) -m gapass.flow merge --out $@ $^
$(B)/mc_ci_schematic.json: $(B)/$(TOP).spice
	$(PY) -m gapass.mc --ci --netlist $< --subckt $(TOP) --size $(SIZE) --view schematic --jobs $(JOBS) --out $@
$(B)/mc_ci_extracted.json: $(B)/$(TOP).pex.spice
	$(PY) -m gapass.mc --ci --netlist $< --subckt $(TOP) --size $(SIZE) --view extracted --jobs $(JOBS) --out $@

check: $(B)/check.json
$(B)/check.json: $(B)/figures.json $(B)/mc_ci_schematic.json $(B)/mc_ci_extracted.json $(UNMET)
	$(call spec_check,$(B)/figures.json --mc $(B)/mc_ci_schematic.json $(B)/mc_ci_extracted.json --mc-scope ci,$(B))

# Pre-layout: the same spec check on the schematic view alone (the CI corners' benches and the CI
# Monte Carlo on the schematic netlist; no layout, DRC, LVS, extraction or extracted benches), for
# a change of the circuit before its layout is drawn. Only the schematic view's unmet entries are
# held against it. Not the sign-off: `make check` checks both views.
schematic-check: $(S)/check.json
	@cat $(S)/check.txt
	@echo "(this table: $(S)/check.txt; the schematic view only)"
$(S)/check.json: $(B)/figures_schematic.json $(B)/mc_ci_schematic.json $(UNMET)
	@mkdir -p $(S)
	$(call spec_check,$(B)/figures_schematic.json --mc $(B)/mc_ci_schematic.json --mc-scope ci --views schematic,$(S))

# The whole condition set: all corners of spec.yaml's table on both views, the committed
# worst-corner report, and the spec check over everything.
corners: $(C)/check.json $(C)/pexcompare.json
	@cat $(C)/check.txt
	@echo "(this table: $(C)/check.txt; report: $(REPORT)/worst_corners.yaml)"
$(C)/figures_schematic.json: $(B)/$(TOP).spice
	$(PY) -m gapass.corners sweep --netlist $< --subckt $(TOP) --size $(SIZE) --view schematic --jobs $(JOBS) --out $@
$(C)/figures_extracted.json: $(B)/$(TOP).pex.spice
	$(PY) -m gapass.corners sweep --netlist $< --subckt $(TOP) --size $(SIZE) --view extracted --jobs $(JOBS) --out $@
$(REPORT)/worst_corners.yaml: $(C)/figures_schematic.json $(C)/figures_extracted.json
	$(PY) -m gapass.corners report --size $(SIZE) --out $@ $^ > /dev/null
	cp $(B)/layout.yaml $(REPORT)/layout.yaml
# The reduced extracted view against the full network, at typical and each binding row's worst
# extracted corner of the report just written (gapass/pexcompare.py): a figure apart stops make.
pexcompare: $(C)/pexcompare.json
$(C)/pexcompare.json: $(B)/$(TOP).pex.spice $(REPORT)/worst_corners.yaml
	$(PY) -m gapass.pexcompare --full $(B)/$(TOP).pexfull.spice --reduced $< --subckt $(TOP) --size $(SIZE) \
	    --jobs $(JOBS) --out $@
$(C)/check.json: $(C)/figures_schematic.json $(C)/figures_extracted.json $(REPORT)/worst_corners.yaml $(UNMET)
	$(call spec_check,--full $(C)/figures_schematic.json $(C)/figures_extracted.json,$(C))

# Monte Carlo, 500 runs, at typical and at each binding row's worst corner of the committed report
# (run `make corners` first after a change of the circuit).
mc: $(M)/check.json
	@cat $(M)/check.txt
	@echo "(this table: $(M)/check.txt)"
$(M)/mc_schematic.json: $(B)/$(TOP).spice
	$(PY) -m gapass.mc --worst --netlist $< --subckt $(TOP) --size $(SIZE) --view schematic --jobs $(JOBS) --out $@
$(M)/mc_extracted.json: $(B)/$(TOP).pex.spice
	$(PY) -m gapass.mc --worst --netlist $< --subckt $(TOP) --size $(SIZE) --view extracted --jobs $(JOBS) --out $@
# The committed report of what it found (gapass/mcreport.py), written before the verdict.
$(REPORT)/monte_carlo.yaml: $(M)/mc_schematic.json $(M)/mc_extracted.json
	$(PY) -m gapass.mcreport --size $(SIZE) --schematic $(B)/$(TOP).spice --extracted $(B)/$(TOP).pex.spice \
	    --out $@ $^
$(M)/check.json: $(M)/mc_schematic.json $(M)/mc_extracted.json $(REPORT)/monte_carlo.yaml $(UNMET)
	$(call spec_check,--mc $(M)/mc_schematic.json $(M)/mc_extracted.json --mc-scope full --size $(SIZE),$(M))

# Where the time goes (gapass/perf.py): a profile of the short form on both views and of one corner
# of `make corners`, its figures compared with the last `make` run's when that is newer than the
# netlist; then batched sweeps against one ngspice process per deck on the same corners and cores.
perf: $(B)/$(TOP).spice $(B)/$(TOP).pex.spice
	$(PY) -m gapass.perf --netlist $(B)/$(TOP).spice --netlist $(B)/$(TOP).pex.spice --subckt $(TOP) \
	    --size $(SIZE) --jobs $(JOBS) --workdir $(B)/perf --normal $(B)

# Hand analysis (gapass/hand.py): first-order formulas over the devices' ngspice .op, each beside an
# independent simulation (benches, .ac, Monte Carlo) with its ratio and band; fails on a ratio outside
# its band. Its own ~20 small ngspice runs, on at most 3 cores (OpenBLAS keeps one thread a process:
# gapass/__init__.py).
hand: | validate venv
	$(PY) -m gapass.hand --size $(SIZE) --out $(B)/hand.txt --jobs $(if $(filter 1 2,$(JOBS)),$(JOBS),3)

# The whole unmet list (misses and items not built); fails when it and spec.yaml's deliverables disagree.
unmet: | venv
	@$(PY) -m gapass.deliverables --unmet $(UNMET)

# The whole suite; GAPASS_WHOLE_SUITE makes the session fail when a test of a deliverable marked
# built in spec.yaml did not pass (tests/conftest.py).
test: check | venv
	GAPASS_WHOLE_SUITE=1 $(PY) -m pytest -q --durations=15 tests

clean:
	rm -rf build
