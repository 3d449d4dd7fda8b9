# ugmora build

VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements

CELL := ugm_tmfooter_hv_1
PARAMS := params/$(CELL).toml
SPICE := cells/$(CELL)/$(CELL).spice

.DEFAULT_GOAL := all
.PHONY: all venv schematic unit test

all: schematic

# Python environment
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematic
schematic: $(SPICE)

$(SPICE): $(PARAMS) ugmora/kit.py ugmora/params.py ugmora/schematic.py | $(VENV_STAMP)
	PYTHONPATH=. $(PYTHON) -m ugmora.schematic $(PARAMS) $@

# layout, LEF and signoff


# tests
unit: $(VENV_STAMP)
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

test: unit
