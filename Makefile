SHELL := /bin/bash
# The kit's LVS runner and Magic take paths as words: a checkout path with a space is refused here,
# before any tool runs, rather than failing later with a misleading "mismatch".
ifneq ($(words $(CURDIR)),1)
$(error gapass: the checkout path "$(CURDIR)" holds a space, which the kit's LVS runner and Magic cannot take; clone gapass into a path without spaces)
endif
# gapass: `make` builds the default size from netlist to signed-off, extracted and re-simulated
# layout and prints its table of figures; `make test` runs the tests. Both make the venv on first use.
SIZE    ?= dll-2mA
TOP     := ldo_$(subst -,_,$(SIZE))
B       ?= build/$(SIZE)
VENV    := .venv
PY      := $(VENV)/bin/python
PYTHON311 ?= $(shell command -v python3.11 || echo python3)
JOBS    ?= $(shell nproc)
# FAULT=<name> plants one of gapass.layout's faults in the layout (tests build it into its own B=...)
FAULT   ?=
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SRC     := $(wildcard gapass/*.py gapass/cells/*.py gapass/benches/*) spec.yaml design.yaml

.PHONY: all validate venv netlist layout drc lvs pex bench check test clean
.DELETE_ON_ERROR:

all: check

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# spec.yaml and design.yaml are checked before any tool runs: one line naming file, size and key.
validate: $(B)/valid.ok
$(B)/valid.ok: $(SRC) | venv
	$(PY) -m gapass.validate --size $(SIZE)
	mkdir -p $(B) && touch $@

netlist: $(B)/$(TOP).spice
$(B)/$(TOP).spice $(B)/$(TOP).cdl: $(SRC) $(B)/valid.ok | venv
	$(PY) -m gapass.flow netlist --size $(SIZE) --outdir $(B)

layout: $(B)/$(TOP).gds
$(B)/$(TOP).gds: $(SRC) $(B)/valid.ok | venv
	$(PY) -m gapass.layout --size $(SIZE) --out $@ $(if $(FAULT),--fault $(FAULT))

# Sign-off gates: each stops make on a miss.
drc: $(B)/drc.ok
$(B)/drc.ok: $(B)/$(TOP).gds
	$(PY) -m gapass.signoff drc --gds $< --outdir $(B)/drc
	touch $@

lvs: $(B)/lvs.ok
$(B)/lvs.ok: $(B)/$(TOP).gds $(B)/$(TOP).cdl
	$(PY) -m gapass.signoff lvs --gds $< --cdl $(B)/$(TOP).cdl --outdir $(B)/lvs
	touch $@

pex: $(B)/$(TOP).pex.spice
$(B)/$(TOP).pex.spice: $(B)/$(TOP).gds $(B)/drc.ok $(B)/lvs.ok
	$(PY) -m gapass.pex --gds $< --top $(TOP) --outdir $(B)

bench: $(B)/figures.json
$(B)/figures_schematic.json: $(B)/$(TOP).spice
	$(PY) -m gapass.bench --netlist $< --subckt $(TOP) --view schematic --jobs $(JOBS) --out $@
$(B)/figures_extracted.json: $(B)/$(TOP).pex.spice
	$(PY) -m gapass.bench --netlist $< --subckt $(TOP) --view extracted --jobs $(JOBS) --out $@
$(B)/figures.json: $(B)/figures_schematic.json $(B)/figures_extracted.json
	$(PY) -m gapass.flow merge --out $@ $^

check: $(B)/check.json
$(B)/check.json: $(B)/figures.json unmet.yaml
	$(PY) -m gapass.check $< --out $@ | tee $(B)/check.txt; exit $${PIPESTATUS[0]}

unmet: | venv
	@$(PY) -c "from gapass.check import load_unmet, render_unmet; print(render_unmet(load_unmet()))"

test: check | venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
