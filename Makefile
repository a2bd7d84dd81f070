#------------------------------------------------------------------------------
# Makefile                      Views, tables, tests and sign-off
#------------------------------------------------------------------------------

SHELL        := bash
.SHELLFLAGS  := -eu -o pipefail -c

PYTHON       ?= python3
VENV         := build/venv
PY           := $(VENV)/bin/python
MILLRACE     := $(PY) -m millrace
CONFIG       := signoff/rx_frontend.toml

CELLS        := tia_stage1 tia_stage2 tia_stage3 tia_cmfb tia_bias tia_core \
                tia_feedback input_dummy_cap gain_dac rx_frontend
CORE_CELLS   := tia_stage1 tia_stage2 tia_stage3 tia_cmfb tia_bias
LAYOUT_CELLS := tia_stage1
BENCH_FILES  := build/bench/params.spice build/bench/codes.inc build/bench/frequencies.inc

CACE         := $(VENV)/bin/cace
JOBS         ?= $(shell nproc)
XSCHEM       := xschem -n -s -q -x -r --rcfile xschem/xschemrc \
                --tcl 'set undo_type memory; set lvs_netlist 1; set top_subckt 1'

.PHONY: size size-check views netlists layouts extracted bench tables test check signoff annotate clean \
        datasheet datasheet-inputs datasheet-short

#==============================================================================
# Main job
#==============================================================================

# Sizes the front end for least area, rewrites the sizes file and writes the
# sizes into the schematics.
size: $(VENV)/installed tables
	$(MILLRACE) size
	$(MILLRACE) annotate

views: netlists layouts bench

#==============================================================================
# Python environment
#==============================================================================

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test,datasheet]'
	touch $@

#==============================================================================
# Sizes into schematics and layout dictionary
#==============================================================================

# Rewrites the committed schematics from the sizes file.
annotate: $(VENV)/installed
	$(MILLRACE) annotate

# The build only checks that the schematics agree with the sizes file. The
# same run writes the layout dictionary and the bench parameter files.
build/layout/sizes.tcl $(BENCH_FILES) &: design/rx_frontend.sizes.toml design/conditions.toml \
                                        $(wildcard xschem/*.sch) $(VENV)/installed
	$(MILLRACE) annotate --check

bench: $(BENCH_FILES)

#==============================================================================
# Netlists
#==============================================================================

netlists: $(CELLS:%=build/netlist/%.spice)

# tia_core is netlisted hierarchically, with the subcircuits of its cells
build/netlist/tia_core.spice: $(CORE_CELLS:%=xschem/%.sch) $(CORE_CELLS:%=xschem/%.sym)

# rx_frontend likewise, with every cell below it
TOP_CELLS := $(CORE_CELLS) tia_core tia_feedback input_dummy_cap gain_dac
build/netlist/rx_frontend.spice: $(TOP_CELLS:%=xschem/%.sch) $(TOP_CELLS:%=xschem/%.sym)

# xschem exits 0 with a missing symbol, so its netlist and log are read too.
# It also writes an empty subcircuit for a symbol that has no schematic, so
# every subcircuit of a netlist must hold an instance.
FILLED := /^\.subckt / { name = $$2; count = 0 } /^[xX]/ { count++ } \
          /^\.ends/ { if (!count) { print "empty subcircuit " name; bad = 1 } } END { exit bad }

build/netlist/%.spice: xschem/%.sch xschem/%.sym build/layout/sizes.tcl
	mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	status=0; $(XSCHEM) -o $(@D) -N $*.new.spice $< > $(@D)/$*.xschem.log 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] || grep -n 'IS MISSING\|not found' $(@D)/$*.new.spice $(@D)/$*.xschem.log \
	   || ! grep -q '^\.subckt $* ' $(@D)/$*.new.spice || ! awk '$(FILLED)' $(@D)/$*.new.spice; then \
	  echo "xschem could not netlist $* (see $(@D)/$*.xschem.log)" >&2; exit 1; fi
	mv $(@D)/$*.new.spice $@

#==============================================================================
# Layouts
#==============================================================================

layouts: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) layout/build.sh build/layout/sizes.tcl
	layout/build.sh $*

# The netlists that signoff extract writes, for the datasheet's extracted cells
extracted: $(LAYOUT_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds $(CONFIG)
	signoff extract $(CONFIG) $*

#==============================================================================
# CACE datasheet
#==============================================================================

# CACE exits 2 when a parameter misses its limit; millrace datasheet write then
# fails unless a millrace:miss: row lists that row. The area needs the layout
# of rx_frontend, which does not exist yet.
DATASHEET_INPUTS := netlists bench extracted
CACE_RUN = status=0; start=$$(date +%s); HOME=$${HOME:-/tmp}; mkdir -p "$$HOME/.xschem"; \
           $(CACE) $(1) -s schematic -j $(JOBS) --no-progress-bar $(2) > $(3) 2>&1 || status=$$?; \
           if [ $$status -ne 0 ] && [ $$status -ne 2 ]; then \
             tail -20 $(3); echo "CACE failed with status $$status (see $(3))" >&2; exit 1; fi; \
           echo "CACE ran $(1) in $$(( $$(date +%s) - start )) s with status $$status"

# primitive symbols against the cells, corner files and cell netlist lists
datasheet-inputs: $(VENV)/installed $(DATASHEET_INPUTS)
	$(MILLRACE) datasheet symbols --check
	$(MILLRACE) datasheet prepare

datasheet: datasheet-inputs
	rm -rf build/datasheet/runs build/datasheet/netlist
	$(call CACE_RUN,cace/rx_frontend.yaml,-sp area,build/datasheet/cace.log)
	$(MILLRACE) datasheet write

# CI runs one parameter at tt, so that the testbenches and the flow cannot rot.
datasheet-short: datasheet-inputs
	$(MILLRACE) datasheet short
	rm -rf build/datasheet/short/runs build/datasheet/short/netlist
	$(call CACE_RUN,build/datasheet/short/rx_frontend.yaml,,build/datasheet/short/cace.log)
	$(MILLRACE) datasheet write --short

#==============================================================================
# gm/ID tables
#==============================================================================

# Every table is opened and its grid compared, so a damaged one is rebuilt.
tables: $(VENV)/installed
	$(MILLRACE) tables --if-stale --out build/gmid

#==============================================================================
# Tests and sign-off
#==============================================================================

# The committed sizes against the model at every corner, in seconds.
size-check: $(VENV)/installed tables
	$(MILLRACE) size --check

test: $(VENV)/installed tables views
	$(PY) -m pytest -q

signoff: views
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: size-check test datasheet-short signoff

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
