# Logic flow settings for ORFS on ASAP7

export DESIGN_NAME     = duffel_clock_logic
export DESIGN_NICKNAME = duffel_clock_logic
export PLATFORM        = asap7

# Sources
export VERILOG_FILES      = $(sort $(wildcard $(DUFFEL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DUFFEL_ROOT)/flow/duffel_clock_logic.sdc

# Map arithmetic with Booth multipliers
# The stock Kogge-Stone adder map held ABC for over 3 minutes on this logic; Booth took 4 s.
export SYNTH_OPERATIONS_ARGS = -booth

# Map for speed
# The residue's product into the DTC code has 1.8 ns, less than half the reference period.
# Leave the adders to Yosys's own look-ahead map: the kit's full-adder map gives ripple
# chains, and the LMS step and the accumulator missed by 0.41 and 0.17 ns with it.
export ABC_CLOCK_PERIOD_IN_PS = 1000
export ADDER_MAP_FILE =

# Corners
# Synthesise at the slow corner and repair at both, since the stock flow repairs one corner only.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Repair setup to 20 ps
# The repair otherwise left the slack on global-route parasitics within a few ps of zero, and
# -2.2 ps at 55% utilisation, where the short flow's rows judge it.
export SETUP_SLACK_MARGIN = 20

# Floorplan
# Denser placement routes no cheaper: at 55% and density 0.75, detailed routing took 23.5 CPU
# minutes against 21.2 at 45% (5ec56b7, bench flow, corner tt, two threads).
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Pad each cell by a site on both sides
# With abutted cells pin access took 2.3 CPU minutes in global routing and again in detailed
# routing, and 0.3 with the padding.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Report both corners after global route and after extraction
export POST_GLOBAL_ROUTE_TCL = $(DUFFEL_ROOT)/flow/global_route_report.tcl
export POST_FINAL_REPORT_TCL = $(DUFFEL_ROOT)/flow/final_report.tcl
