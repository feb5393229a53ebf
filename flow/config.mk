export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = yelka
export PLATFORM        = sky130hd

# SOURCES
# Every file in rtl/, so the flow follows the RTL with no list of its own.
export VERILOG_FILES      = $(sort $(wildcard $(YELKA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(YELKA_ROOT)/flow/constraints.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
LIB_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Hold is repaired to 0.1 ns so that sign-off, one corner at a time with its own
# parasitics, still sees none negative.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The tree's own repair is replaced by post_cts.tcl, which sources the SDC again once the
# tree is built, so that the port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(YELKA_ROOT)/flow/post_cts.tcl
export YELKA_SDC              = $(YELKA_ROOT)/flow/constraints.sdc

# The RTL still misses setup at ss by about 12 ns, so repair_timing meets some 500 failing
# endpoints in every stage. repair.tcl caps each call at REPAIR_TIMING_PASSES passes.
export REPAIR_TIMING_PASSES = 10
export PRE_FLOORPLAN_TCL     = $(YELKA_ROOT)/flow/repair.tcl
export PRE_CTS_TCL           = $(YELKA_ROOT)/flow/repair.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(YELKA_ROOT)/flow/repair.tcl

# ANTENNAS
# One repair round after detailed routing. In the clean-clone CI of commit f29b208 the first
# round left one violation of eleven, and each later round found that same one again, at about
# five minutes of routing a round. Antenna rules are not among the flow's rows.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 1
