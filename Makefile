# ----------------------------------------------------------------------------
# Makefile : Pigtrim build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL         := /bin/bash
MAKEFLAGS     += --no-print-directory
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

# JOBS limits the parallel ngspice runs of extract and param-check
JOBS          ?=
JOB_OPTION    := $(if $(JOBS),-jobs $(JOBS))

.PHONY: all params solve crosscheck grid-study carrier-model netlists layouts venv unit-tests param-check signoff gate-offset test \
              docs doc-check clean ktran-check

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

# one Table I per corner and channel length, printed and kept in build/params,
# with the PMOS well at the voltage of sizing/well.csv
$(PARAMS): pigtrim/*.tcl $(BUILD)/spec.json $(BUILD)/sizing.json sizing/grid.json sizing/well.csv
	rm -rf $(BUILD)/params
	set -o pipefail; tclsh pigtrim/pigtrim.tcl extract $(JOB_OPTION) | tee $(BUILD)/extract.txt
	touch $@

# The grid study's single inverters keep their well on vdet, so its corners
# are extracted again with every well at vdet.
GRID_CORNERS  := tt_27,ss_m20,ff_85
STUDY_PARAMS  := $(BUILD)/study/params/.done

$(STUDY_PARAMS): pigtrim/*.tcl $(BUILD)/spec.json $(BUILD)/sizing.json sizing/grid.json
	rm -rf $(@D)
	mkdir -p $(BUILD)/study
	tclsh pigtrim/pigtrim.tcl extract -well vdet -corners $(GRID_CORNERS) -out $(@D) \
	  -work $(BUILD)/study/extract $(JOB_OPTION) > $(BUILD)/study/extract.txt
	touch $@

# ----------------------------------------------------------------------------
# Equation core
# ----------------------------------------------------------------------------

# rerun every time, so that a changed core is never compared from old curves
solve: params
	rm -rf $(BUILD)/solve
	tclsh pigtrim/pigtrim.tcl solve
	tclsh pigtrim/pigtrim.tcl paper

# the predictions against single inverters at every length of the grid
grid-study: $(BUILD)/study/grid.csv

$(BUILD)/study/grid.csv: $(STUDY_PARAMS) study/grid_study.tcl bench/core.sp bench/core.tcl bench/predict.tcl
	mkdir -p $(@D)
	tclsh study/grid_study.tcl -params $(BUILD)/study/params $(JOB_OPTION) > $(@D)/grid.log || { cat $(@D)/grid.log; exit 1; }

# Pigtrim's carrier-frequency k on the extracted core at three corners,
# beside the ktran bench's figures of the same V_B
CARRIER_CORNERS := tt_27,ss_m20,ff_85

carrier-model: $(BUILD)/carrier/carrier.csv

$(BUILD)/carrier/carrier.csv: $(PARAMS) $(LAYOUTS) $(NETLISTS) bench/ktran_vb.csv sizing/well.csv pigtrim/*.tcl
	signoff extract signoff/envdet.toml envdet_core
	tclsh pigtrim/pigtrim.tcl solve -corners $(CARRIER_CORNERS) -netlist $(BUILD)/extracted/envdet_core.spice \
	  -vb bench/ktran_vb.csv -out $(@D) -work $(@D)/runs $(JOB_OPTION)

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

VENV          := $(BUILD)/venv/.done

venv: $(VENV)

# the stamp is the project's own, because build/venv/bin/python is a link
# to the system Python, whose time stamp a user cannot change
$(VENV): check/requirements.txt
	$(SYSTEM_PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet --no-cache-dir -r $<
	touch $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# the predict test runs the bench on the schematic netlist and the tables
unit-tests: venv params netlists
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q check/test_crosscheck.py

# SIGNOFF FAIL and ERROR exit non-zero, and the pending list is printed either
# way. The verdict is kept, so that make test can end on it.
signoff: all
	mkdir -p $(BUILD)
	set -o pipefail; signoff run signoff/envdet.toml | tee $(BUILD)/signoff.txt; status=$$?; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

param-check: params
	tclsh bench/param_check.tcl $(JOB_OPTION) $(BUILD)/spec.json $(BUILD)/sizing.json $(BUILD)/params $(BUILD)/checks/params

gate-offset: $(BUILD)/spec.json $(BUILD)/sizing.json
	tclsh bench/gate_offset.tcl -bench $(BUILD)/signoff/envdet/spec/core/sf_m20/core/run.log

# the bench's k against ngspice's fourier and against half the carrier, on
# the schematic at tt_27
ktran-check: netlists $(BUILD)/spec.json
	tclsh bench/ktran_check.tcl

test: venv
	$(MAKE) unit-tests
	$(MAKE) param-check
	$(MAKE) crosscheck
	$(MAKE) grid-study
	$(MAKE) carrier-model
	$(MAKE) signoff
	$(MAKE) ktran-check
	$(MAKE) gate-offset
	$(MAKE) doc-check
	@echo "---- sign-off verdict ----"
	@tail -n 1 $(BUILD)/signoff.txt

# ----------------------------------------------------------------------------
# Generated documents
# ----------------------------------------------------------------------------

# Each document is made from the last make test into build/docs. doc-check
# fails when a committed one differs, and docs copies the new ones into doc/.
DOCUMENTS     := parameters prediction core_characterisation transient_study
BUILT_DOCS    := $(DOCUMENTS:%=$(BUILD)/docs/%.md)

$(BUILD)/docs/parameters.md: params doc/parameters.md.in
	mkdir -p $(@D)
	tclsh pigtrim/pigtrim.tcl tables -template doc/parameters.md.in -out $@

$(BUILD)/docs/prediction.md: $(BUILD)/spec.json doc/prediction.md.in $(BUILD)/signoff.txt $(BUILD)/study/grid.csv
	mkdir -p $(@D)
	tclsh bench/predict_table.tcl $(BUILD)/signoff/envdet/spec/predict $(BUILD)/study/grid.csv $(BUILD)/spec.json \
	  doc/prediction.md.in $@

$(BUILD)/docs/core_characterisation.md: $(BUILD)/spec.json $(BUILD)/sizing.json doc/core_characterisation.md.in \
                                        $(BUILD)/signoff.txt
	mkdir -p $(@D)
	tclsh bench/core_table.tcl $(BUILD)/signoff/envdet/spec/values.csv $(BUILD)/spec.json \
	  $(BUILD)/sizing.json $(BUILD)/xschem/envdet_core.spice doc/core_characterisation.md.in $@

# the records of the three attempts, each made by a search outside CI
STUDY_TABLES  := study/ktran_tied.csv study/ktran_attempt1.csv study/gain_study.csv \
                 study/well_scan_base.csv study/well_scan_base_reverse.csv study/well_scan.csv sizing/well.csv

$(BUILD)/docs/transient_study.md: $(BUILD)/spec.json doc/transient_study.md.in $(BUILD)/signoff.txt \
                                  $(BUILD)/carrier/carrier.csv $(STUDY_TABLES)
	mkdir -p $(@D)
	tclsh study/transient_table.tcl -runs $(BUILD)/signoff/envdet/spec/ktran -spec $(BUILD)/spec.json \
	  -tied study/ktran_tied.csv -first study/ktran_attempt1.csv -gain study/gain_study.csv \
	  -base-scans study/well_scan_base.csv,study/well_scan_base_reverse.csv -scans study/well_scan.csv -well sizing/well.csv \
	  -carrier $(BUILD)/carrier/carrier.csv -template doc/transient_study.md.in -output $@

doc-check: $(BUILT_DOCS)
	status=0; for name in $(DOCUMENTS); do \
	  tclsh bench/doc_check.tcl -remake "make docs" doc/$$name.md $(BUILD)/docs/$$name.md || status=1; \
	done; exit $$status

.PHONY: $(BUILT_DOCS)

docs: $(BUILT_DOCS)
	cp $^ doc/

clean:
	rm -rf $(BUILD)
