# ugmora build

VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements

CELL := ugm_tmfooter_hv_1
PARAMS := params/$(CELL).toml
SPICE := cells/$(CELL)/$(CELL).spice

GDS := build/gds/$(CELL).gds
LEF := build/lef/$(CELL).lef
EXTRACTED := build/extracted/$(CELL).spice
CONFIG := signoff/ugmora.toml
RUN := PYTHONPATH=. $(PYTHON)

.DEFAULT_GOAL := all
.PHONY: all venv schematic layout extract views signoff unit test

all: schematic layout extract

# Python environment
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematic
schematic: $(SPICE)

$(SPICE): $(PARAMS) ugmora/kit.py ugmora/params.py ugmora/schematic.py | $(VENV_STAMP)
	$(RUN) -m ugmora.schematic $(PARAMS) $@

# layout and LEF, with no extraction (a fault's build uses this alone)
layout: $(GDS) $(LEF)

$(GDS): $(PARAMS) ugmora/kit.py ugmora/params.py ugmora/devices.py ugmora/footer_layout.py | $(VENV_STAMP)
	$(RUN) -m ugmora.footer_layout $(PARAMS) $@

$(LEF): $(GDS) ugmora/lef.py scripts/lef.tcl | $(VENV_STAMP)
	$(RUN) -m ugmora.lef $(CELL) --gds $(GDS) --out $@

# extracted netlist for characterisation
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(SPICE) $(CONFIG)
	signoff extract $(CONFIG) $(CELL)

# copy the rebuilt LEF over the committed one
views: $(LEF)
	cp $(LEF) cells/$(CELL)/$(CELL).lef

# sign-off, whole
signoff: all
	signoff run $(CONFIG)

# tests
unit: $(VENV_STAMP)
	$(RUN) -m pytest -q tests

test: all
	$(MAKE) unit
	$(MAKE) signoff
