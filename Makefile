# KIRPA library build

.SECONDEXPANSION:

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/installed

# Cells of the first release that are built so far, as folder:cell
CELLS := and2:kirpa_and2_1 xor2:kirpa_xor2_1 carry:kirpa_carry_1 sum:kirpa_sum_1
NAMES := $(foreach entry,$(CELLS),$(word 2,$(subst :, ,$(entry))))

CDL := $(foreach name,$(NAMES),build/cdl/$(name).cdl)
GDS := $(foreach name,$(NAMES),build/gds/$(name).gds)
LEF := $(foreach name,$(NAMES),build/lef/$(name).lef)
DPDN := $(foreach name,$(NAMES),build/dpdn/$(name).ok)
SOURCES := $(wildcard kirpa/*.py kirpa/layout/*.py) spec/kirpa.toml
CELL_DIRS := $(foreach entry,$(CELLS),cells/$(word 1,$(subst :, ,$(entry))))

# Cells whose widths come from a sizing run, which a datasheet quotes
SIZED_DIRS := $(foreach entry,$(CELLS),$(if $(wildcard reports/sizing/$(word 2,$(subst :, ,$(entry))).md),cells/$(word 1,$(subst :, ,$(entry)))))
DESCRIPTIONS := $(foreach dir,$(CELL_DIRS),$(dir)/cell.toml)
EXTRACTED := $(foreach name,$(NAMES),build/extracted/$(name).spice)
VERILOG := $(foreach name,$(NAMES),build/verilog/$(name).v)

# Pairs of the kit comparison as KIRPA cell:kit cell, the same as the table in
# kirpa/compare.py. The kit cells are extracted by the sign-off command like
# the project's cells.
KIT_PAIRS := kirpa_xor2_1:sky130_fd_sc_hd__xor2_1 kirpa_and2_1:sky130_fd_sc_hd__and2_1
KIT_CELLS := $(foreach entry,$(KIT_PAIRS),$(word 2,$(subst :, ,$(entry))))
KIT_EXTRACTED := $(foreach name,$(KIT_CELLS),build/extracted/$(name).spice)
COMPARED := $(filter $(foreach entry,$(KIT_PAIRS),$(word 1,$(subst :, ,$(entry)))),$(NAMES))

# Liberty libraries. make lib and make lib-ff write every grid point, and
# beside each library the slowest side state of each data arc. CI
# re-measures the tt and ss tables at the spec's ci_points, each data arc
# only in its slowest side state.
LIB_CI := kirpa__tt_025C_1v80 kirpa__ss_100C_1v60
LIB_TYPICAL := build/lib/kirpa__tt_025C_1v80.lib
BUILT_LIBS := $(foreach name,$(LIB_CI),build/lib/$(name).lib)
COMMITTED_LIBS := $(foreach name,$(LIB_CI),views/lib/$(name).lib)
COMMITTED_STATES := $(foreach name,$(LIB_CI),views/lib/$(name).slowest)
CHARACTERISER := $(SOURCES) benches/characterise.sp.in $(DESCRIPTIONS)

# Arrays of abutted slices, as name:cells:rows:columns, where cells is one
# cell for every instance or one for each, joined by +, bottom left first
ARRAYS := kirpa_and2_1_stack2:kirpa_and2_1:2:1 kirpa_and2_1_row2:kirpa_and2_1:1:2 \
	kirpa_xor2_1_on_and2:kirpa_and2_1+kirpa_xor2_1:2:1 kirpa_xor2_1_by_and2:kirpa_and2_1+kirpa_xor2_1:1:2 \
	kirpa_carry_1_stack2:kirpa_carry_1:2:1 kirpa_fa_slice:kirpa_carry_1+kirpa_sum_1:1:2 \
	kirpa_fa_slice_stack2:kirpa_carry_1+kirpa_sum_1+kirpa_carry_1+kirpa_sum_1:2:2
ARRAY_NAMES := $(foreach entry,$(ARRAYS),$(word 1,$(subst :, ,$(entry))))
ARRAY_CDL := $(foreach name,$(ARRAY_NAMES),build/cdl/$(name).cdl)
ARRAY_GDS := $(foreach name,$(ARRAY_NAMES),build/gds/$(name).gds)
ARRAY_LEF := $(foreach name,$(ARRAY_NAMES),build/lef/$(name).lef)
ARRAY_VERILOG := $(foreach name,$(ARRAY_NAMES),build/verilog/$(name).v)

.PHONY: all venv dpdn build views lib lib-ff test pytest signoff offsets energy compare compare-built size rebuild mutants datasheets clean

# Network checks first, so that a failing network stops make before any layout
all: dpdn build

# Virtual environment
venv: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Sized schematics, layouts, abstracts, Liberty and Verilog
build: $(CDL) $(GDS) $(LEF) $(ARRAY_CDL) $(ARRAY_GDS) $(ARRAY_LEF) $(BUILT_LIBS) $(VERILOG) $(ARRAY_VERILOG)

cell_dir = cells/$(word 1,$(subst :, ,$(filter %:$(1),$(CELLS))))

build/cdl/%.cdl: $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl)
	$(PY) -m kirpa.netlist $(call cell_dir,$*) sizes/$*.toml $@

# Network checks of every cell. No view depends on them, because a schematic
# fault must still build its views for the sign-off to catch it there.
dpdn: $(DPDN)

build/dpdn/%.ok: $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl cells/*/cell.toml)
	mkdir -p build/dpdn
	$(PY) -m kirpa.dpdn $(call cell_dir,$*) sizes/$*.toml
	touch $@

build/gds/%.gds build/lef/%.lef: $(STAMP) $(SOURCES) sizes/%.toml $$(wildcard cells/*/%.cdl cells/*/layout.py)
	mkdir -p build/lef
	$(PY) -m kirpa.layout $(call cell_dir,$*) sizes/$*.toml --gds build/gds/$*.gds --lef build/lef/$*.lef

# Array layouts, abstracts and schematics; LVS reads each cell's subcircuit from its sized CDL
field = $(word $(2),$(subst :, ,$(1)))
array_cells = $(subst +, ,$(1))
array_inputs = $(foreach cell,$(sort $(call array_cells,$(1))),sizes/$(cell).toml build/cdl/$(cell).cdl $(call cell_dir,$(cell))/cell.toml $(call cell_dir,$(cell))/layout.py)
array_arguments = $(foreach cell,$(call array_cells,$(1)),$(call cell_dir,$(cell)) sizes/$(cell).toml)

define array_rule
build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef build/verilog/$(1).v &: $(STAMP) $(SOURCES) $(call array_inputs,$(2))
	$(PY) -m kirpa.array $(1) $(call array_arguments,$(2)) --rows $(3) --columns $(4) --gds build/gds/$(1).gds --cdl build/cdl/$(1).cdl --lef build/lef/$(1).lef --verilog build/verilog/$(1).v
endef

$(foreach entry,$(ARRAYS),$(eval $(call array_rule,$(call field,$(entry),1),$(call field,$(entry),2),$(call field,$(entry),3),$(call field,$(entry),4))))

# Copy the built abstracts, schematics and models into the committed views
views: build
	mkdir -p views/lef views/cdl views/verilog
	cp $(LEF) $(ARRAY_LEF) views/lef/
	cp $(CDL) $(ARRAY_CDL) views/cdl/
	cp $(VERILOG) $(ARRAY_VERILOG) views/verilog/

# Extracted netlists, written by the sign-off command for the benches
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl signoff/kirpa.toml
	signoff extract signoff/kirpa.toml $*

# Extracted kit cells, which have no layout or schematic in build/
$(KIT_EXTRACTED): build/extracted/%.spice: signoff/kirpa.toml
	signoff extract signoff/kirpa.toml $*

# Liberty on the CI path: the committed tables with the ci_points measured again
$(BUILT_LIBS) &: $(STAMP) $(CHARACTERISER) $(EXTRACTED) $(LEF) $(COMMITTED_LIBS) $(COMMITTED_STATES)
	$(PY) -m kirpa.characterise $(CELL_DIRS) --corner tt --corner ss --points ci --committed views/lib --out build/lib --work build/characterise/ci

# Verilog models from the typical library
$(VERILOG) &: $(STAMP) $(SOURCES) $(LIB_TYPICAL)
	$(PY) -m kirpa.verilog $(LIB_TYPICAL) --out build/verilog

# Full tables and their slowest side states, committed; run make views
# afterwards to renew the Verilog. LIB_CELLS=cells/sum renews one cell's
# tables and states and keeps the others as committed.
LIB_CELLS ?= $(CELL_DIRS)
LIB_KEEP := $(if $(filter-out $(LIB_CELLS),$(CELL_DIRS)),--keep views/lib)

lib: $(STAMP) $(CHARACTERISER) $(EXTRACTED) $(LEF)
	@start=$$(date +%s); $(PY) -m kirpa.characterise $(LIB_CELLS) --corner tt --corner ss $(LIB_KEEP) --out views/lib --work build/characterise/full && echo "make: lib took $$(( $$(date +%s) - start )) s"

lib-ff: $(STAMP) $(CHARACTERISER) $(EXTRACTED) $(LEF)
	@start=$$(date +%s); $(PY) -m kirpa.characterise $(LIB_CELLS) --corner ff $(LIB_KEEP) --out views/lib --work build/characterise/full && echo "make: lib-ff took $$(( $$(date +%s) - start )) s"

# Input offsets of the benches, measured on the extracted AND2
offsets: build/extracted/kirpa_and2_1.spice
	$(PY) -m kirpa.offsets

# Energy benches of every cell at the CI corners, as the sign-off runs them,
# each writing reports/energy/CELL.md once its bench has passed
energy: $(STAMP) $(EXTRACTED)
	@for entry in $(CELLS); do $(PY) -m kirpa.energy cells/$${entry%%:*} --report reports/energy/$${entry#*:}.md || exit 1; done

# Every KIRPA cell of the comparison's pairs beside its kit cell at tt and ss,
# written to reports/kit_comparison.md
compare: $(STAMP) $(KIT_EXTRACTED)
	@start=$$(date +%s); $(PY) -m kirpa.compare --report reports/kit_comparison.md && echo "make: compare took $$(( $$(date +%s) - start )) s"

# The pairs of the cells built so far, as make test runs them, written to build/
compare-built: $(STAMP) $(KIT_EXTRACTED)
	@test -n "$(COMPARED)" || { echo "make: no cell of CELLS has a kit pair" >&2; exit 1; }
	@start=$$(date +%s); $(PY) -m kirpa.compare $(foreach name,$(COMPARED),--cells $(name)) --report build/compare/kit_comparison.md && echo "make: compare-built took $$(( $$(date +%s) - start )) s"

# Widths of one cell by the sizing loop, as make size CELL=kirpa_and2_1. It
# writes sizes/CELL.toml and reports/sizing/CELL.md and takes about two hours
# on eight cores, so neither make nor make test runs it.
size: $(STAMP)
	@test -n "$(CELL)" || { echo "make: name the cell, as in make size CELL=kirpa_and2_1" >&2; exit 1; }
	@test -n "$(filter %:$(CELL),$(CELLS))" || { echo "make: $(CELL) is not a cell of CELLS" >&2; exit 1; }
	@start=$$(date +%s); $(PY) -m kirpa.sizing $(call cell_dir,$(CELL)) && echo "make: size took $$(( $$(date +%s) - start )) s"

# Every view after a sizing run: full tables, views, offsets, energy reports
# and datasheets. It stops after the offsets when the spec's offsets must be
# renewed, and once they are, make rebuild FROM=offsets goes on from there,
# since the tables do not depend on the offsets.
rebuild: $(STAMP)
	@start=$$(date +%s); \
	if [ "$(FROM)" != offsets ]; then $(MAKE) lib && $(MAKE) lib-ff && $(MAKE) views || exit 1; fi && \
	$(MAKE) build/extracted/kirpa_and2_1.spice && \
	{ $(PY) -m kirpa.offsets --check || { echo "make: rebuild stopped at the offsets; renew them in spec/kirpa.toml and run make rebuild FROM=offsets" >&2; exit 1; }; } && \
	$(MAKE) energy && $(MAKE) datasheets && \
	echo "make: rebuild took $$(( $$(date +%s) - start )) s; run make test next"

# One-page datasheets of the sized cells from the committed Liberty, LEF and reports and the built
# GDS, written to doc/datasheets/ with their pictures and to build/datasheets/
datasheets: $(STAMP) $(GDS)
	$(PY) -m kirpa.datasheet $(SIZED_DIRS)

# The core mutants of the design reviews, applied to copies of the extracted
# AND2 and run through the energy bench and a CLK-to-output delay deck at tt.
# It takes about an hour on eight cores, so neither make nor make test
# runs it.
mutants: build/extracted/kirpa_and2_1.spice $(STAMP)
	@start=$$(date +%s); $(PY) -m kirpa.mutants && echo "make: mutants took $$(( $$(date +%s) - start )) s"

# Tests and sign-off
test: dpdn pytest compare-built signoff

pytest: build build/extracted/kirpa_and2_1.spice $(KIT_EXTRACTED)
	@start=$$(date +%s); $(PY) -m pytest -q tests && echo "make: pytest took $$(( $$(date +%s) - start )) s"

signoff: build
	@start=$$(date +%s); signoff run signoff/kirpa.toml && echo "make: signoff took $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
