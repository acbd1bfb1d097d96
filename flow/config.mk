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

# Route on M2 to M5, with tracks up to M5 alone
# Every routing layer's tracks are lines in the grid of each detailed-routing window, routed or
# not, so the kit's tracks on M6 to M9 and Pad added nodes to every search on M2 and M3. Routed
# to M5 with tracks to M5, detailed routing took 14.35 CPU minutes against 21.01 to M7 with the
# kit's tracks (9531cc0, flow/run.sh, two threads, one run after the other on a loaded machine),
# and 12.21 with M4 and M5 at twice the kit's pitch and M3's cross lines on M2 tracks, as
# flow/make_tracks.tcl has them. M6 and M7 had carried 39 um of the 25,100 um of wire. The slack
# after extraction moved by +6.6 and +0.4 ps (setup and hold, slow) and +1.5 and -0.2 ps (fast).
# On 0c87600 (bench flow, corner tt) the flow took 17.03 CPU minutes, 11.52 of them in detailed
# routing, against 26.94 and 20.76 on 2a51a67 (the same bench in a clean-clone run).
# The stock detailed routing's -output_maze wrote no maze log in these runs, so arguments without
# it would save nothing.
# Override the kit's MAKE_TRACKS, which its own settings set after this file.
export MAX_ROUTING_LAYER = M5
override export MAKE_TRACKS = $(DUFFEL_ROOT)/flow/make_tracks.tcl

# Pad each cell by a site on both sides
# With abutted cells pin access took 2.3 CPU minutes in global routing and again in detailed
# routing, and 0.3 with the padding. Two sites in detailed placement routed no cheaper, 11.73
# CPU minutes against 12.21, and cost 6.8 ps of setup slack at the slow corner and 0.9 ps of hold
# at the fast one after extraction (9531cc0 with these tracks, flow/run.sh, two threads).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Report both corners after global route and after extraction
export POST_GLOBAL_ROUTE_TCL = $(DUFFEL_ROOT)/flow/global_route_report.tcl
export POST_FINAL_REPORT_TCL = $(DUFFEL_ROOT)/flow/final_report.tcl
