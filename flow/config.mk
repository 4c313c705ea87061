export DESIGN_NAME = cal_ctrl
export PLATFORM    = sky130hd

# sources
export CRESMO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(CRESMO_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE      = $(CRESMO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow at 1.60 V and -40 C, fast at 1.95 V and -40 C, the kit's nearest to the supply range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, repair and seed
export CORE_UTILIZATION = 30

# pins on the top and bottom edges only: met3 pins on the sides sat beside the via stacks of the met4
# straps, and the router left three spacing faults there for every stubborn-tiles iteration
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1
