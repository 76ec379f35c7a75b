SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
STIMULUS := $(BUILD)/stim/read_write.inc $(BUILD)/stim/read_write_all.inc
IC_FILES := $(BUILD)/ic/array_core.nodeset $(BUILD)/ic/core_checkerboard.ic $(BUILD)/ic/core_checkerboard.nodeset

.PHONY: all netlists test clean

all: netlists

netlists: $(CELL_NETLISTS) spice/array.sp spice/array_core.sp $(IC_FILES) $(STIMULUS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@test -s $@ && grep -q '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# generated array netlists, committed beside their generator
spice/array.sp: scripts/array.tcl
	tclsh $< netlist > $@

spice/array_core.sp: scripts/array.tcl
	tclsh $< core > $@

# cell states for data-holding benches
$(BUILD)/ic/array_core.nodeset: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< nodeset xarray_core.xarray checkerboard vref > $@

$(BUILD)/ic/core_checkerboard.ic: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< ic xcore.xarray_core.xarray checkerboard vdd > $@

$(BUILD)/ic/core_checkerboard.nodeset: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< nodeset xcore.xarray_core.xarray checkerboard vdd > $@

# bench stimulus and expected reads

$(BUILD)/stim/%.inc: scripts/stimulus.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* $(BUILD)/stim/$*
