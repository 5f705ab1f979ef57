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

.PHONY: all venv build views test pytest signoff offsets clean

all: build

# Virtual environment
venv: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Sized schematics, layouts and abstracts
build: $(CDL) $(GDS) $(LEF)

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

# Copy the built abstracts and schematics into the committed views
views: build
	mkdir -p views/lef views/cdl
	cp $(LEF) views/lef/
	cp $(CDL) views/cdl/

# Input offsets of the benches, measured on the schematic
offsets: $(CDL)
	$(PY) -m kirpa.offsets

# Tests and sign-off
test: pytest signoff

pytest: build
	@start=$$(date +%s); $(PY) -m pytest -q tests && echo "make: pytest took $$(( $$(date +%s) - start )) s"

signoff: build
	@start=$$(date +%s); signoff run signoff/kirpa.toml && echo "make: signoff took $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
