# ----------------------------------------------------------------------------
# Makefile : Pigtrim build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL         := /bin/bash
PDK_ROOT      ?= /opt/pdk
export PDK_ROOT
export PDK    := ihp-sg13g2

BUILD         := build
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SYSTEM_PYTHON := /usr/bin/python3
PYTHON        := $(BUILD)/venv/bin/python
CELLS         := envdet_core

NETLISTS      := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS       := $(CELLS:%=$(BUILD)/layout/%.gds)

.PHONY: all params solve crosscheck netlists layouts venv unit-tests param-check signoff gate-offset test \
              parameters-doc prediction-doc characterisation clean

all: params netlists layouts

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# hand-chosen starting sizes until pigtrim size exists
$(BUILD)/sizing.json: sizing/hand.json
	mkdir -p $(@D)
	cp $< $@

# ----------------------------------------------------------------------------
# Parameter extraction
# ----------------------------------------------------------------------------

PARAMS        := $(BUILD)/params/.done

params: $(PARAMS)

# one Table I per corner and channel length, printed and kept in build/params
$(PARAMS): pigtrim/*.tcl $(BUILD)/spec.json $(BUILD)/sizing.json sizing/grid.json
	rm -rf $(BUILD)/params
	set -o pipefail; tclsh pigtrim/pigtrim.tcl extract | tee $(BUILD)/extract.txt
	touch $@

# ----------------------------------------------------------------------------
# Equation core
# ----------------------------------------------------------------------------

# rerun every time, so that a changed core is never compared from old curves
solve: params
	rm -rf $(BUILD)/solve
	tclsh pigtrim/pigtrim.tcl solve
	tclsh pigtrim/pigtrim.tcl paper

crosscheck: solve venv
	$(PYTHON) check/crosscheck.py --spec $(BUILD)/spec.json --sizing $(BUILD)/sizing.json \
	  --params $(BUILD)/params --paper pigtrim/paper.csv --solve $(BUILD)/solve

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, which CI starts empty
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/*.sym xschem/*.sch xschem/xschemrc
	mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.xschem.log 2>&1
	test -s $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl $(BUILD)/sizing.json
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.magic.log 2>&1
	test -s $@

# ----------------------------------------------------------------------------
# Specification as JSON
# ----------------------------------------------------------------------------

# read from the locked specification, never retyped
$(BUILD)/spec.json: signoff/envdet.limits.toml
	mkdir -p $(@D)
	$(SYSTEM_PYTHON) -c 'import json, sys, tomllib; \
	  json.dump(tomllib.load(open(sys.argv[1], "rb")), open(sys.argv[2], "w"), indent=1)' $< $@

# ----------------------------------------------------------------------------
# Python environment of the cross-check
# ----------------------------------------------------------------------------

venv: $(PYTHON)

$(PYTHON): check/requirements.txt
	$(SYSTEM_PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet --no-cache-dir -r $<
	touch $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit-tests: venv
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q check/test_crosscheck.py

# SIGNOFF FAIL and ERROR exit non-zero, and the pending list is printed either way
signoff: all
	signoff run signoff/envdet.toml; status=$$?; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

param-check: params
	tclsh bench/param_check.tcl $(BUILD)/spec.json $(BUILD)/sizing.json $(BUILD)/params $(BUILD)/checks/params

gate-offset: $(BUILD)/spec.json $(BUILD)/sizing.json
	tclsh bench/gate_offset.tcl -bench $(BUILD)/signoff/envdet/spec/core/sf_m20/run.log

test: venv
	$(MAKE) unit-tests
	$(MAKE) param-check
	$(MAKE) crosscheck
	$(MAKE) signoff
	$(MAKE) gate-offset

# ----------------------------------------------------------------------------
# Documents from the last make test
# ----------------------------------------------------------------------------

parameters-doc: params
	tclsh pigtrim/pigtrim.tcl tables

prediction-doc: $(BUILD)/spec.json
	tclsh bench/predict_table.tcl $(BUILD)/signoff/envdet/spec/predict $(BUILD)/spec.json \
	  doc/prediction.md.in doc/prediction.md

characterisation: $(BUILD)/spec.json $(BUILD)/sizing.json
	tclsh bench/core_table.tcl $(BUILD)/signoff/envdet/spec/values.csv $(BUILD)/spec.json \
	  $(BUILD)/sizing.json $(BUILD)/xschem/envdet_core.spice \
	  doc/core_characterisation.md.in doc/core_characterisation.md

clean:
	rm -rf $(BUILD)
