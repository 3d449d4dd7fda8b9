# ugmora build

VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements

FOOTER := ugm_tmfooter_hv_1
LATCH := ugm_latbit_1
CELLS := $(FOOTER) $(LATCH)

# parameter sets the cells are built from: the footer's is the sizing loop's resolved set
PARAMS_$(FOOTER) := params/resolved/$(FOOTER).toml
PARAMS_$(LATCH) := params/$(LATCH).toml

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
.PHONY: all venv schematic layout extract lib verilog views pictures size bench block signoff unit test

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
cells/$(1)/$(1).spice: $(PARAMS_$(1)) $(COMMON) ugmora/schematic.py | $(VENV_STAMP)
	$(RUN) -m ugmora.schematic $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call schematic_rule,$(cell))))

# layout and LEF, with no extraction (a fault's build uses this alone)
layout: $(GDS) $(LEF)

build/gds/$(FOOTER).gds: $(PARAMS_$(FOOTER)) $(COMMON) ugmora/devices.py ugmora/footer_layout.py | $(VENV_STAMP)
	$(RUN) -m ugmora.footer_layout $< $@

build/gds/$(LATCH).gds: $(PARAMS_$(LATCH)) $(COMMON) ugmora/devices.py ugmora/latch_layout.py | $(VENV_STAMP)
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

$(LIBS) &: $(EXTRACTED) $(GDS) $(wildcard ugmora/characterise/*.py) signoff/ugmora.limits.toml $(PARAMS_$(FOOTER)) | $(VENV_STAMP)
	$(RUN) -m ugmora.characterise --jobs $(JOBS) --out build/lib --footer-params $(PARAMS_$(FOOTER))

# Verilog models, generated from the committed typical library
verilog: $(VERILOG)

$(VERILOG) &: lib/ugmora_tt_1p20V_25C.lib ugmora/verilog.py | $(VENV_STAMP)
	$(RUN) -m ugmora.verilog lib/ugmora_tt_1p20V_25C.lib --out build/verilog

# copy the rebuilt LEF and Liberty over the committed ones, then write the models from them
views: $(LEF) $(LIBS)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp $(LIBS) lib/
	$(RUN) -m ugmora.verilog lib/ugmora_tt_1p20V_25C.lib --out cells

# pictures of the default cells for the documents
pictures: $(GDS) scripts/cell_picture.py | $(VENV_STAMP)
	$(RUN) scripts/cell_picture.py build/gds/$(FOOTER).gds doc/footer.png --width 560
	$(RUN) scripts/cell_picture.py build/gds/$(LATCH).gds doc/latch.png --width 560

# the sizing loop: MS's finger count, MS1's device and width, Q's load limit and the largest K, into
# the resolved set and the doc/sizing_* pages; not part of the build, which takes the committed resolved set
size: build/extracted/$(LATCH).spice build/gds/$(LATCH).gds scripts/sizing_plot.py | $(VENV_STAMP)
	$(RUN) -m ugmora.size params/$(FOOTER).toml

# section benches of the footer at each corner, on their own; signoff runs them too
BENCH_CORNERS := tt ss

bench: $(EXTRACTED) | $(VENV_STAMP)
	for corner in $(BENCH_CORNERS); do for bench in modes wakeup delay_loss; do \
		$(RUN) -m ugmora.bench $$bench --corner $$corner || exit 1; done; done

# routed latch array: netlist and footer places, the flow, then its standby, slow-corner and VVSS reports
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/ugm_latch_array/base
BLOCK_GENERATED := block/ugm_latch_array.v block/places.tcl block/floorplan.mk
BLOCK_FLOW := block/config.mk block/constraint.sdc block/flow.sh $(wildcard block/*.tcl)
BLOCK_FINAL := $(foreach view,odb gds v def spef sdc,$(BLOCK_RESULTS)/6_final.$(view))
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
SS_LIBS := $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib $(CURDIR)/lib/ugmora_ss_1p08V_125C.lib
# the least D slew that the footer's sizing holds for, from its resolved set
D_SLEW_MIN = $(shell sed -n 's/^d_slew_min_ns = //p' $(PARAMS_$(FOOTER)))

block: $(BLOCK)/src/ugm_latch_array.v $(BLOCK)/standby.txt $(BLOCK)/timing_ss.rpt $(BLOCK)/vvss.txt

$(BLOCK)/src/ugm_latch_array.v: params/ugm_latch_array.toml ugmora/block.py $(PARAMS_$(FOOTER)) | $(VENV_STAMP)
	$(RUN) -m ugmora.block $< --footer-params $(PARAMS_$(FOOTER)) --out $(BLOCK)/src

$(BLOCK_FINAL) &: $(BLOCK_GENERATED) $(BLOCK_FLOW) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(GDS) lib/ugmora_tt_1p20V_25C.lib lib/ugmora_ss_1p08V_125C.lib
	block/flow.sh $(BLOCK) $(JOBS)

$(BLOCK)/standby.txt: $(BLOCK_RESULTS)/6_final.v ugmora/standby.py lib/ugmora_tt_1p20V_25C.lib | $(VENV_STAMP)
	$(RUN) -m ugmora.standby $< --lib $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib --lib lib/ugmora_tt_1p20V_25C.lib > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
	tail -n 1 $@

$(BLOCK)/timing_ss.rpt: $(BLOCK_FINAL) block/timing_ss.tcl $(PARAMS_$(FOOTER))
	UGM_ODB=$(BLOCK_RESULTS)/6_final.odb UGM_SDC=$(BLOCK_RESULTS)/6_final.sdc UGM_SPEF=$(BLOCK_RESULTS)/6_final.spef \
	UGM_LIBS="$(SS_LIBS)" UGM_D_SLEW_MIN="$(D_SLEW_MIN)" openroad -exit -no_init block/timing_ss.tcl > $@.tmp 2>&1 || { tail -n 20 $@.tmp; exit 1; }
	mv $@.tmp $@
	grep '^timing_ss:' $@

$(BLOCK)/vvss.txt: $(BLOCK_FINAL) ugmora/vvss.py | $(VENV_STAMP)
	$(RUN) -m ugmora.vvss --spef $(BLOCK_RESULTS)/6_final.spef --def $(BLOCK_RESULTS)/6_final.def --rst $(BLOCK)/vvss.rst > $@.tmp || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# sign-off, whole
signoff: all block
	signoff run $(CONFIG)

# tests
unit: $(VENV_STAMP)
	$(RUN) -m pytest -q tests

test: all block
	$(MAKE) unit
	$(MAKE) signoff
