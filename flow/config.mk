# =============================================================================
# config.mk    OpenROAD flow settings for edern_ctrl
# =============================================================================

flow_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME        = edern_ctrl
export DESIGN_NICKNAME    = edern_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(flow_dir)/../rtl/edern_ctrl.sv $(flow_dir)/../rtl/edern_health.sv
export SDC_FILE           = $(flow_dir)/edern_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# Timing repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# Run
export OR_SEED   = 20240613
export NUM_CORES = 2
