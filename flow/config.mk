# ============================================================================
# config.mk   ORFS design configuration of kunar_digital
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = kunar_digital
export DESIGN_NICKNAME    = kunar_digital
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/kunar_digital.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Yosys's own reader stops at the RTL's function returns, so slang reads it.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and place
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 10 10 90 90
export PLACE_DENSITY      = 0.45

# Small port buffers and clock buffers and no dummy clock load, because the
# stock 16x clock buffers and delay-cell port buffers took a third of the
# logic's 0.03 mW budget.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_4 \
                            -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED            = 7
export NUM_CORES          = 2
