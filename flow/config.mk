# pufir_logic on asap7 through the stock flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...)
PUFIR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = asap7
export DESIGN_NAME = pufir_logic
export DESIGN_NICKNAME = pufir_logic
export VERILOG_FILES = $(sort $(wildcard $(PUFIR_ROOT)/rtl/*.sv))
export SDC_FILE = $(PUFIR_ROOT)/flow/pufir_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# No half- and full-adder mapping: the adders then come out of abc as ripple chains, about 40% slower.
export ADDER_MAP_FILE =

# corners: synthesis at the slow one, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
# One free site each side of every cell in detailed placement. Abutted cells leave the detailed router
# about 5.5 CPU-minutes of pin access twice (global and detailed routing), spaced ones under one.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair, in ps
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20
export TNS_END_PERCENT = 100

# Global route goes on past overflow and writes its database, so that the flow bench can report the
# overflow as a figure rather than stop on the router's error.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -allow_congestion -verbose

# Fixed seed, cores and iteration counts, so that a run repeats on any machine. Two threads keep the
# detailed router within 10 % of its one-thread CPU time and halve its wall time, and a 2-core
# machine runs them without sharing.
export NUM_CORES = 2
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
export SKIP_LAST_GASP = 1

export PRE_CTS_TCL = $(PUFIR_ROOT)/flow/pre_cts.tcl
