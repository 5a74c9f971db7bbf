# ----------------------------------------------------------------------------
# Makefile : Pigtrim build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD    := build
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := envdet_core

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS  := $(CELLS:%=$(BUILD)/layout/%.gds)

.PHONY: all netlists layouts test clean

all: netlists layouts

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# hand-chosen starting sizes until pigtrim size exists
$(BUILD)/sizing.json: sizing/hand.json
	mkdir -p $(@D)
	cp $< $@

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

clean:
	rm -rf $(BUILD)
