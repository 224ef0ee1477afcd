# ==============================================================================
# config.mk: OpenROAD flow settings of the PLL logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = khuren_logic
export DESIGN_NICKNAME    = khuren_logic
export PLATFORM           = ihp-sg13g2

# pi_cosim.sv is the filter's co-simulation shell and stays out of the block.
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/, khuren_pkg.sv khuren_logic.sv reset_sync.sv clock_gate.sv \
                              registers.sv lfsr.sv freq_counter.sv loop_gains.sv pi_filter.sv divider.sv \
                              sequencer.sv lock_detect.sv ref_monitor.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/khuren_logic.sdc

# The flow unsets SDC_FILE after synthesis, and post_cts.tcl reads it again.
export KHUREN_SDC         = $(FLOW_DIR)/khuren_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesis maps against the slow library, where the setup paths bind, and
# for area: the speed script gave 28% more cells and took 2.4 times the CPU.
export LIB_FILES          = $(SLOW_LIB_FILES)
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
export GPL_TIMING_DRIVEN  = 0

# A free site beside every cell keeps the cells from abutting, so pin access
# solves each cell alone instead of each abutting row cluster, which took 90%
# of its time. padding.tcl sets it in every stage that legalises cells.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl

# The buffers of synthesis go before placement, and the floorplan's timing
# repair with them. Repair after global routing sizes and buffers instead.
export REMOVE_ABC_BUFFERS = 1

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty limits every fanout to 8, the tree's leaves included. A buffer
# every 50 um keeps each level of a small H-tree buffered. At 100 um the
# root buffer of a gate with 61 sinks spread over 180 um drove 16 buffers.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# The tree is built of sg13g2_buf_2 and buf_4 to cut the power of the clock
# network. With buf_8 allowed it took buf_8 throughout, and with buf_2 alone
# it missed hold at the fast corner.
export CTS_BUF_LIST       = sg13g2_buf_2 sg13g2_buf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export PRE_CTS_TCL        = $(FLOW_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100
export SKIP_LAST_GASP     = 1

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# The fill goes in after detailed routing, so it holds filler cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
