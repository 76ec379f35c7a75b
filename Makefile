SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

# a macro run holds about 3.2 GB of model cards, one set for each kit transistor, and reads them in
# scattered order at every time point; with malloc's transparent huge pages, which the kernel gives
# where a program asks for them, six runs at once on the build machine took a third to a half of the
# time they took without (bench notes, Time on the present build machine)
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONTROLLER := $(BUILD)/controller

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
STIMULUS := $(BUILD)/stim/read_write.inc $(BUILD)/stim/read_write_all.inc $(BUILD)/stim/sleep_entry.inc
STIMULUS += $(BUILD)/stim/setup.inc $(BUILD)/stim/hold.inc $(BUILD)/stim/wake_reset.inc $(BUILD)/stim/sleep_pins_high.inc
IC_FILES := $(BUILD)/ic/array_core.nodeset $(BUILD)/ic/array_lone.ic $(BUILD)/ic/core_checkerboard.ic $(BUILD)/ic/macro_checkerboard.ic $(BUILD)/ic/macro_leak.ic
IC_FILES += $(BUILD)/ic/macro_inverse.ic $(BUILD)/ic/array_core.ic

.PHONY: all build netlists layout layout-drc layout-lvs layout-picture plots controller controller-test controller-gatesim controller-flow read-tt sweep-all-words sweep-setup-hold crossings datasheet-runs test clean

all: build read-tt

build: netlists layout controller

netlists: $(CELL_NETLISTS) spice/array.sp spice/array_core.sp $(IC_FILES) $(STIMULUS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@test -s $@ && grep -q '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

controller: $(CONTROLLER)/controller.v $(CONTROLLER)/controller.spice

# abc hangs under a long TMPDIR or without a terminal
$(CONTROLLER)/controller_synth.v: rtl/controller.sv scripts/controller_synth.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c scripts/controller_synth.tcl -l $(CONTROLLER)/synth.log > /dev/null

# the flow's final netlist, with its clock tree and resizing, is the one simulated
$(CONTROLLER)/controller.v: $(CONTROLLER)/controller_synth.v flow/config.mk flow/constraint.sdc scripts/controller_flow.tcl
	tclsh scripts/controller_flow.tcl build

# ports in the synthesis netlist's order, which the benches connect by position
$(CONTROLLER)/controller.spice: $(CONTROLLER)/controller.v $(CONTROLLER)/controller_synth.v scripts/controller_spice.tcl
	tclsh scripts/controller_spice.tcl $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@ $(CONTROLLER)/controller_synth.v

controller-test: rtl/controller.sv tb/controller_tb.sv
	@mkdir -p $(CONTROLLER)
	iverilog -g2012 -o $(CONTROLLER)/rtl.vvp $^
	vvp -n $(CONTROLLER)/rtl.vvp

controller-gatesim: $(CONTROLLER)/controller.v tb/controller_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(CONTROLLER)/gates.vvp \
	  $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $^
	vvp -n $(CONTROLLER)/gates.vvp

controller-flow: $(CONTROLLER)/controller.v
	tclsh scripts/controller_flow.tcl

# the read bench at typical, the first figures of a fresh build
read-tt: build
	signoff sim signoff/vanrow.toml read_write --corner tt

# all 16 words at the four other corners, too long for CI
sweep-all-words: build
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim signoff/vanrow.toml read_write_all --corner ss_cold,ff_hot,sf_cold,fs_hot -j $$jobs --out $(BUILD)/sweep/read_write_all

# largest peak resident memory of one simulation, in MiB, from the bench notes
# (a macro run with the extracted array peaks at 3,218 MiB), with a little margin;
# array_core's configuration runs only array_read, which peaks at 2,216 MiB
RUN_PEAK_MB := 3400
PEAK_MB_array_core := 2300

# each block's shortest bench at the crossings of the ranges, once, outside CI; the bit-cell
# rows keep their mismatch samples, which their figures need, and the others run without
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_lv,sf_hot_lv,ff_rc_high,ss_rc_low

crossings: build
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim benches/crossings.toml hold_snm write_margin \
	  --corner $(CROSSINGS) -j $$jobs --out $(BUILD)/crossings/cells
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim benches/crossings.toml regulator read_write sleep_entry \
	  --corner $(CROSSINGS) --samples 0 -j $$jobs --out $(BUILD)/crossings/blocks

# figures that the datasheet gives and no row holds: the idle current with the clock stopped
# outside sleep, and the power switch's headers alone, outside CI
datasheet-runs: build
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim benches/datasheet.toml idle --corner tt,ff_hot -j $$jobs --out $(BUILD)/datasheet/idle
	signoff sim benches/datasheet.toml header --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --out $(BUILD)/datasheet/header

# set-up at ss_cold and hold at ff_hot, one input group at a time, too long for CI; each point is
# name:bench:ADDR and DIN change:RST_N, EN and WE change, in ns after the rising edge of a 10 ns cycle
TIMING_SWEEP := $(BUILD)/sweep/setup_hold
SETUP_POINTS := setup_data_1p5:setup:8.5:1.0 setup_data_0p5:setup:9.5:1.0 setup_data_0p1:setup:9.9:1.0
SETUP_POINTS += setup_data_minus_0p3:setup:10.3:1.0 setup_data_minus_0p6:setup:10.6:1.0
SETUP_POINTS += setup_control_4p0:setup:1.0:6.0 setup_control_2p0:setup:1.0:8.0 setup_control_1p0:setup:1.0:9.0
SETUP_POINTS += setup_control_0p5:setup:1.0:9.5 setup_control_0p0:setup:1.0:10.0
HOLD_POINTS := hold_1p0:hold:1.0:1.0 hold_0p5:hold:0.5:0.5 hold_0p2:hold:0.2:0.2 hold_0p0:hold:0.0:0.0 hold_minus_0p3:hold:-0.3:-0.3

sweep-setup-hold: build
	@rm -rf $(TIMING_SWEEP); mkdir -p $(TIMING_SWEEP)
	@echo 'include = "signoff/vanrow.toml"' > $(TIMING_SWEEP)/sweep.toml
	@for point in $(SETUP_POINTS) $(HOLD_POINTS); do \
	  IFS=: read name bench data control <<< "$$point"; \
	  tclsh scripts/stimulus.tcl setup_hold $(TIMING_SWEEP)/$$name -data $$data -control $$control || exit 1; \
	  sed -e "s|^\.include \.\./build/stim/$$bench\.inc|.include $$name.inc|" -e 's|^\.include \.\./|.include ../../../|' \
	    -e 's|^\.include drivers\.sp|.include ../../../benches/drivers.sp|' benches/$$bench.sp > $(TIMING_SWEEP)/$$name.sp; \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "%s"\npost = "tclsh scripts/read_check.tcl %s"\nminutes = 20\n' \
	    $$name $(TIMING_SWEEP)/$$name.sp $$bench >> $(TIMING_SWEEP)/sweep.toml; \
	done
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim $(TIMING_SWEEP)/sweep.toml $(foreach point,$(SETUP_POINTS),$(firstword $(subst :, ,$(point)))) \
	  --corner ss_cold -j $$jobs --out $(TIMING_SWEEP)/ss_cold
	jobs=$$(tclsh scripts/jobs.tcl $(RUN_PEAK_MB)) || exit 1; \
	signoff sim $(TIMING_SWEEP)/sweep.toml $(foreach point,$(HOLD_POINTS),$(firstword $(subst :, ,$(point)))) \
	  --corner ff_hot -j $$jobs --out $(TIMING_SWEEP)/ff_hot

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build
	tclsh tests/run.tcl
	$(MAKE) controller-test controller-gatesim
	@echo "open items (signoff/pending), run and printed but not met or not built yet:"; sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@$(foreach config,$(CONFIGS),\
	  jobs=$$(tclsh scripts/jobs.tcl $(or $(PEAK_MB_$(basename $(notdir $(config)))),$(RUN_PEAK_MB))) || exit 1; \
	  echo "signoff run $(config) -j $$jobs"; signoff run $(config) -j $$jobs || exit 1;)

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
	tclsh $< nodeset xarray_core checkerboard vref > $@

$(BUILD)/ic/array_core.ic: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< ic xarray_core checkerboard vref > $@

$(BUILD)/ic/array_lone.ic: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< ic xarray_core lone vdd > $@

$(BUILD)/ic/core_checkerboard.ic: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< ic xcore.xarray_core checkerboard vdd > $@

$(BUILD)/ic/macro_%.ic: scripts/array.tcl
	@mkdir -p $(dir $@)
	tclsh $< ic xmacro.xcore.xarray_core $* vdd > $@

# drawn array, bit cell and precharge cell
LAYOUT := $(addprefix $(BUILD)/layout/,bitcell.gds precharge.gds array_core.gds)

layout: $(LAYOUT)

$(LAYOUT) &: layout/array_core.tcl
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > $(BUILD)/layout.log 2>&1
	@for file in $(LAYOUT); do test -s $$file || { cat $(BUILD)/layout.log; exit 1; }; done

# Magic's full rules and the kit's KLayout deck, then Netgen against the schematics
layout-drc: layout
	signoff run signoff/array_core.toml --only drc

layout-lvs: layout netlists
	signoff run signoff/array_core.toml --only lvs

# the lower left corner of the array, committed as doc/array_core.png
layout-picture: $(BUILD)/layout/array_core.gds scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$< -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd png=doc/array_core.png -rd width=760 -rd window="-4 0 16 18.5"

# the datasheet's curves, from the bench output of the last sign-off run (make test)
PLOT_RUN := $(BUILD)/signoff/vanrow

plots:
	command -v gnuplot > /dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox
	tclsh scripts/plots.tcl $(PLOT_RUN) doc

# bench stimulus and expected reads

# the datasheet's set-up at ss_cold (ADDR and DIN 1.5 ns, EN and WE 4.5 ns) and hold at ff_hot (1.0 ns), as change
# times; the sweep passed at 0.5 ns of data set-up and 2.0 ns of control set-up, and at 0.5 ns of hold
$(BUILD)/stim/setup.inc: scripts/stimulus.tcl Makefile
	@mkdir -p $(dir $@)
	tclsh $< setup_hold $(BUILD)/stim/setup -data 8.5 -control 5.5

$(BUILD)/stim/hold.inc: scripts/stimulus.tcl Makefile
	@mkdir -p $(dir $@)
	tclsh $< setup_hold $(BUILD)/stim/hold -data 1.0 -control 1.0

# reset in sleep, released with EN and WE 4.5 ns before the first read
$(BUILD)/stim/wake_reset.inc: scripts/stimulus.tcl Makefile
	@mkdir -p $(dir $@)
	tclsh $< wake_reset $(BUILD)/stim/wake_reset -control 5.5

$(BUILD)/stim/%.inc: scripts/stimulus.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* $(BUILD)/stim/$*
