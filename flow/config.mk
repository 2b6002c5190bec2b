flow_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty_folder := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tafmon_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_folder)/../rtl/tafmon_trim.sv
export SDC_FILE = $(flow_folder)/constraint.sdc

# Both corners are repaired and reported. The slow one is at 1.60 V, below
# the 1.620 V at which the tester holds the supply during the search.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_folder)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_folder)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# abc takes its target in ps, and the flow would read the SDC's 1000 ns as 1000 ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# other benches run beside the flow in CI
export NUM_CORES = 1
