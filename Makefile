# ugmora build

VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements

FOOTER := ugm_tmfooter_hv_1
LATCH := ugm_latbit_1
CELLS := $(FOOTER) $(LATCH)

SPICE := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEF := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
CORNERS := ugmora_tt_1p20V_25C ugmora_ss_1p08V_125C
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner).lib)
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell)/$(cell).v)
CONFIG := signoff/ugmora.toml
RUN := PYTHONPATH=. $(PYTHON)
COMMON := ugmora/kit.py ugmora/params.py
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := all
.PHONY: all venv schematic layout extract lib verilog views signoff unit test

all: schematic layout extract lib verilog

# Python environment
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematics, written from the parameter sets
schematic: $(SPICE)

define schematic_rule
cells/$(1)/$(1).spice: params/$(1).toml $(COMMON) ugmora/schematic.py | $(VENV_STAMP)
	$(RUN) -m ugmora.schematic $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call schematic_rule,$(cell))))

# layout and LEF, with no extraction (a fault's build uses this alone)
layout: $(GDS) $(LEF)

build/gds/$(FOOTER).gds: params/$(FOOTER).toml $(COMMON) ugmora/devices.py ugmora/footer_layout.py | $(VENV_STAMP)
	$(RUN) -m ugmora.footer_layout $< $@

build/gds/$(LATCH).gds: params/$(LATCH).toml $(COMMON) ugmora/devices.py ugmora/latch_layout.py | $(VENV_STAMP)
	$(RUN) -m ugmora.latch_layout $< $@

build/lef/%.lef: build/gds/%.gds ugmora/lef.py scripts/lef.tcl | $(VENV_STAMP)
	$(RUN) -m ugmora.lef $* --gds $< --out $@

# extracted netlists for characterisation
extract: $(EXTRACTED)

define extract_rule
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).spice $(CONFIG)
	signoff extract $(CONFIG) $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call extract_rule,$(cell))))

# Liberty of every corner, characterised on the extracted netlists
lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(GDS) $(wildcard ugmora/characterise/*.py) signoff/ugmora.limits.toml | $(VENV_STAMP)
	$(RUN) -m ugmora.characterise --jobs $(JOBS) --out build/lib

# Verilog models, generated from the committed typical library
verilog: $(VERILOG)

$(VERILOG) &: lib/ugmora_tt_1p20V_25C.lib ugmora/verilog.py | $(VENV_STAMP)
	$(RUN) -m ugmora.verilog lib/ugmora_tt_1p20V_25C.lib --out build/verilog

# copy the rebuilt LEF and Liberty over the committed ones, then write the models from them
views: $(LEF) $(LIBS)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp $(LIBS) lib/
	$(RUN) -m ugmora.verilog lib/ugmora_tt_1p20V_25C.lib --out cells

# sign-off, whole
signoff: all
	signoff run $(CONFIG)

# tests
unit: $(VENV_STAMP)
	$(RUN) -m pytest -q tests

test: all
	$(MAKE) unit
	$(MAKE) signoff
