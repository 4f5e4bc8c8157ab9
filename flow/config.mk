export DESIGN_NAME = rajtik_logic
export DESIGN_NICKNAME = rajtik_logic
export PLATFORM = ihp-sg13g2

RAJTIK_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RAJTIK_ROOT := $(abspath $(RAJTIK_FLOW)/..)

# the logic is read as SystemVerilog by the built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RAJTIK_ROOT)/rtl/*.sv))
export SDC_FILE = $(RAJTIK_FLOW)rajtik_logic.sdc
export RAJTIK_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.62
# a site on either side of every cell halves the detailed router's work on Metal2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(RAJTIK_FLOW)make_tracks.tcl

# clock tree, with the port budgets set again once it is built
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAJTIK_FLOW)post_cts.tcl

# routing
export FASTROUTE_TCL = $(RAJTIK_FLOW)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports, with no metrics and no IR drop analysis
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(RAJTIK_FLOW)final_report.tcl
