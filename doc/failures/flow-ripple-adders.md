# Flow: ripple adders missed the half-cycle and search-rate paths

**Seen.** After clock tree synthesis and repair (`flow/run.sh` with the kit's full-adder map), the slow corner still had -409.7 ps on the LMS update from the MU register (ref_clk rising) through the step's shift and the 28-bit gain adder to `gain_good` (ref_clk falling, 2 ns), -342.7 ps on the residue's product into the DTC code register (1.8 ns) and -173.5 ps on the 16-bit accumulator at the 1 ns search rate.

**Cause.** ORFS extracts every adder into the kit's full-adder cells (ADDER_MAP_FILE), which gives a ripple chain at about 50 ps a bit at the slow corner. Repair after the tree only resizes and buffers, so the chains stay.

**Fix.** `flow/config.mk` empties ADDER_MAP_FILE, so the adders go through Yosys's own look-ahead map and ABC, and maps for a 1 ns period (ABC_CLOCK_PERIOD_IN_PS) rather than the reference period.
