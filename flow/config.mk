# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ------------------------------------------------------------------------------

export DESIGN_NAME        = rx_sequencer
export PLATFORM           = sky130hd

FLOW_SOURCE              := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/rx_sequencer.sv)
export SDC_FILE           = $(FLOW_SOURCE)/rx_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# At 1.60 V the kit's ss cells are slower at -40 C than at 100 C. The leakage
# corner is read only by sta.tcl, after the flow.
LIBERTY                  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export LEAKAGE_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export NUM_CORES          = 1
