# KIRPA library build

.SECONDEXPANSION:
.PRECIOUS: build/dpdn/%.ok

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/installed

# Cells of the first release that are built so far, as folder:cell
CELLS := and2:kirpa_and2_1
NAMES := $(foreach entry,$(CELLS),$(word 2,$(subst :, ,$(entry))))

CDL := $(foreach name,$(NAMES),build/cdl/$(name).cdl)
GDS := $(foreach name,$(NAMES),build/gds/$(name).gds)
LEF := $(foreach name,$(NAMES),build/lef/$(name).lef)
SOURCES := $(wildcard kirpa/*.py kirpa/layout/*.py) spec/kirpa.toml

# Arrays of abutted slices, as name:cell:rows:columns
ARRAYS := kirpa_and2_1_stack2:kirpa_and2_1:2:1 kirpa_and2_1_row2:kirpa_and2_1:1:2
ARRAY_NAMES := $(foreach entry,$(ARRAYS),$(word 1,$(subst :, ,$(entry))))
ARRAY_CDL := $(foreach name,$(ARRAY_NAMES),build/cdl/$(name).cdl)
ARRAY_GDS := $(foreach name,$(ARRAY_NAMES),build/gds/$(name).gds)
ARRAY_LEF := $(foreach name,$(ARRAY_NAMES),build/lef/$(name).lef)

.PHONY: all venv build views test pytest signoff offsets clean

all: build

# Virtual environment
venv: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Sized schematics, layouts and abstracts
build: $(CDL) $(GDS) $(LEF) $(ARRAY_CDL) $(ARRAY_GDS) $(ARRAY_LEF)

cell_dir = cells/$(word 1,$(subst :, ,$(filter %:$(1),$(CELLS))))

build/cdl/%.cdl: $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl)
	$(PY) -m kirpa.netlist $(call cell_dir,$*) sizes/$*.toml $@

# Network checks come before any layout
build/dpdn/%.ok: $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl cells/*/cell.toml)
	mkdir -p build/dpdn
	$(PY) -m kirpa.dpdn $(call cell_dir,$*) sizes/$*.toml
	touch $@

build/gds/%.gds build/lef/%.lef: build/dpdn/%.ok $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl cells/*/layout.py)
	mkdir -p build/lef
	$(PY) -m kirpa.layout $(call cell_dir,$*) sizes/$*.toml --gds build/gds/$*.gds --lef build/lef/$*.lef

# Array layouts, abstracts and schematics; LVS reads the cell's subcircuit from its sized CDL
field = $(word $(2),$(subst :, ,$(1)))

define array_rule
build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef &: $(STAMP) $(SOURCES) sizes/$(2).toml build/cdl/$(2).cdl $(call cell_dir,$(2))/cell.toml $(call cell_dir,$(2))/layout.py
	$(PY) -m kirpa.array $(1) $(call cell_dir,$(2)) sizes/$(2).toml --rows $(3) --columns $(4) --gds build/gds/$(1).gds --cdl build/cdl/$(1).cdl --lef build/lef/$(1).lef
endef

$(foreach entry,$(ARRAYS),$(eval $(call array_rule,$(call field,$(entry),1),$(call field,$(entry),2),$(call field,$(entry),3),$(call field,$(entry),4))))

# Copy the built abstracts and schematics into the committed views
views: build
	mkdir -p views/lef views/cdl
	cp $(LEF) $(ARRAY_LEF) views/lef/
	cp $(CDL) $(ARRAY_CDL) views/cdl/

# Extracted netlists, written by the sign-off command for the benches
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl signoff/kirpa.toml
	signoff extract signoff/kirpa.toml $*

# Input offsets of the benches, measured on the extracted AND2
offsets: build/extracted/kirpa_and2_1.spice
	$(PY) -m kirpa.offsets

# Tests and sign-off
test: pytest signoff

pytest: build build/extracted/kirpa_and2_1.spice
	@start=$$(date +%s); $(PY) -m pytest -q tests && echo "make: pytest took $$(( $$(date +%s) - start )) s"

signoff: build
	@start=$$(date +%s); signoff run signoff/kirpa.toml && echo "make: signoff took $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
