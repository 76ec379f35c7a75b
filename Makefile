SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test clean

all: netlists

netlists: $(CELL_NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@test -s $@ && grep -q '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
