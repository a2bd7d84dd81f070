#------------------------------------------------------------------------------
# Makefile                      Views, tables, tests and sign-off
#------------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON      ?= python3
VENV        := build/venv
PY          := $(VENV)/bin/python
MILLRACE    := $(PY) -m millrace
CELLS       := tia_stage1
CONFIG      := signoff/rx_frontend.toml

XSCHEM      := xschem -n -s -q -x -r --rcfile xschem/xschemrc \
               --tcl 'set undo_type memory; set lvs_netlist 1; set top_subckt 1'

.PHONY: views netlists layouts tables test check signoff annotate clean

#==============================================================================
# Main job
#==============================================================================

views: netlists layouts

#==============================================================================
# Python environment
#==============================================================================

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

#==============================================================================
# Sizes into schematics and layout dictionary
#==============================================================================

# Rewrites the committed schematics from the sizes file.
annotate: $(VENV)/installed
	$(MILLRACE) annotate

# The build only checks that the schematics agree with the sizes file.
build/layout/sizes.tcl: design/rx_frontend.sizes.toml $(wildcard xschem/*.sch) $(VENV)/installed
	$(MILLRACE) annotate --check

#==============================================================================
# Netlists
#==============================================================================

netlists: $(CELLS:%=build/netlist/%.spice)

# xschem exits 0 with a missing symbol, so its netlist and log are read too.
build/netlist/%.spice: xschem/%.sch build/layout/sizes.tcl
	mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	status=0; $(XSCHEM) -o $(@D) -N $*.new.spice $< > $(@D)/$*.xschem.log 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] || grep -n 'IS MISSING\|not found' $(@D)/$*.new.spice $(@D)/$*.xschem.log \
	   || ! grep -q '^\.subckt $* ' $(@D)/$*.new.spice; then \
	  echo "xschem could not netlist $* (see $(@D)/$*.xschem.log)" >&2; exit 1; fi
	mv $(@D)/$*.new.spice $@

#==============================================================================
# Layouts
#==============================================================================

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) layout/build.sh build/layout/sizes.tcl
	layout/build.sh $*

#==============================================================================
# gm/ID tables
#==============================================================================

# Every table is opened and its grid compared, so a damaged one is rebuilt.
tables: $(VENV)/installed
	$(MILLRACE) tables --if-stale --out build/gmid

#==============================================================================
# Tests and sign-off
#==============================================================================

test: $(VENV)/installed tables views
	$(PY) -m pytest -q

signoff: views
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
