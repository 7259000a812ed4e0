MURVA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MURVA_ROOT := $(abspath $(MURVA_FLOW)/..)
MURVA_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = murva_byte
export DESIGN_NICKNAME = murva_byte
export PLATFORM        = sky130hd

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(MURVA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = TAPS 22
export SDC_FILE           = $(MURVA_FLOW)/constraint.sdc
export MURVA_SDC          = $(MURVA_FLOW)/constraint.sdc

# Without -noabc the adders and counters map to slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# CORNERS
# The kit's slow Liberty at 1.60 V lies below the slow corner's 1.71 V, and its fast one at 1.95 V
# above the fast corner's 1.89 V, so both err on the safe side.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(MURVA_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(MURVA_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# At 35% the detailed router's first pass leaves as many violations as at 40% (about 7,500), but
# its next passes leave fewer and the routing step costs about 10% less CPU, for 14% more core
# area. At 30% it cost more again.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export CORE_ASPECT_RATIO = 1

# PLACEMENT
# One free site on each side of every cell. Without it most cells abut, and the router's pin
# access checks every pair of access patterns of every two abutting cells (11 minutes of a
# 23-minute global route step on two threads).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The placer's congestion estimate stayed above its target through 22 passes while the global
# routes used under half of every layer, so routability-driven placement is left off.
export GPL_ROUTABILITY_DRIVEN = 0

# REPAIR
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# The floorplan repair sees the unbuffered reset and enable nets under a wire load model and
# grinds for many minutes to no effect. Placement repairs them properly.
export REMOVE_ABC_BUFFERS = 1

# The port budgets count from the clock tree once it is built, so the SDC is read again after the
# tree and the repair that the flow would run inside its CTS step runs from flow/clock_tree.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MURVA_FLOW)/clock_tree.tcl
export POST_FINAL_REPORT_TCL = $(MURVA_FLOW)/corner_reports.tcl

# ROUTING
# The detailed router takes the access points that the global route step computed and stored
# (-no_pin_access). Diodes inserted after detailed routing have none, so the antenna repair after
# routing runs from flow/detail_route.tcl, where every later route computes pin access itself.
# These arguments replace the flow's own.
export FASTROUTE_TCL = $(MURVA_FLOW)/fastroute.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -drc_report_iter_step 5 -verbose 1 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(MURVA_FLOW)/detail_route.tcl

# Any diode inserted after detailed routing costs a second detailed route of 5 to 10 CPU minutes,
# so the repair after global routing runs from flow/global_route.tcl with a margin, in place of
# the flow's own.
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL = $(MURVA_FLOW)/global_route.tcl

# REPORTS
# The bench reads only the final stage's report, and the reports of the earlier stages cost about
# two CPU minutes in all, so they are left off (SKIP_REPORT_METRICS=0 on the make command line
# brings them back).
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(MURVA_FLOW)/final_report.tcl

# RUN
# Five threads unless MURVA_FLOW_CORES gives another count; CI gives two, beside the six strobe
# segments of the three corners.
export OR_SEED   = 1
export NUM_CORES = $(or $(MURVA_FLOW_CORES),5)
