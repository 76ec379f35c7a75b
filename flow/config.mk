export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

# the flow starts from the synthesis netlist, and its final netlist is the
# one that the benches simulate
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/controller/controller_synth.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# the outputs already come from size-4 cells, so no port buffers are added
export DONT_BUFFER_PORTS = 1
