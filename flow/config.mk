# Sensor logic on sky130hd

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sensor_logic
export DESIGN_NICKNAME = sensor_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(FLOW_SOURCE),sensor_logic.sv trim_controller.sv temp_reader.sv)
export VERILOG_INCLUDE_DIRS = $(FLOW_SOURCE)
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both sign-off corners, not at the platform's typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep hold clear of the 5% derate that the sign-off timing adds
# FUSED reaches TRIM through about 3 ns of hold padding, and 5% of that takes 0.15 ns.
export HOLD_SLACK_MARGIN = 0.3

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export NUM_CORES = 2
export OR_SEED = 1
