# KASRO control logic on ASAP7

export KASRO_FLOW     := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM        = asap7
export DESIGN_NAME     = kasro_ctrl
export DESIGN_NICKNAME = kasro_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(KASRO_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KASRO_FLOW)/constraint.sdc

# Synthesise at the slow corner, then time and repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.75

# Repair margins in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Route with the access points that global routing found
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -droute_end_iter 64 -verbose 1
