# DTC: a sweep of every code at one code a cycle cost too much

**Seen.** The DTC bench swept 94 codes, one a 1.6 ns cycle of a single DTC, and took 4.1 CPU minutes at tt (schematic, `signoff sim ... dtc --corner tt`), so all 256 codes would have taken about 7. A longer step failed: at 10 ps, and at 6 ps with a 3 ps grid of breakpoints over each edge, ngspice stopped with "timestep too small" at a code driver's output (`code0`) or a copy's `ref_clk`. At 6 ps the delays that did come out were up to 1.3 ps off a 0.5 ps run, and neighbouring codes up to 0.73 ps (0.38 LSB), against 0.35 ps and 0.16 ps at 3 ps.

Many copies of the DTC in one deck, each at a fixed code, need only one edge, but their start cost as much as the edge. From `uic` with `.ic` on every named node, the stages sat 23 mV above VDD after 0.1 ns, pushed by the bank channels as they formed, and codes 124 to 132 came out up to 6.3 ps slow; 0.3 ns of settling was needed. The operating point of 28 copies without help ran for more than 8 CPU minutes without an answer.

**Cause.** The step at the edge sets the accuracy, and ASAP7 fails to converge at steps much over 3 ps in this deck, so a cycle costs its length over 3 ps whatever happens in it. Most of a sweep cycle is select settling, which the table does not need.

**Fix.** Each code gets its own DTC copy, eight copies a run, started from the operating point with `.nodeset` on every stage, select line and load node, which converges at once. One rising edge a run, recorded only as long as the slowest code needs: the two end runs go first and the line through their end codes sets the record of the others. At tt the copies matched the old sweep at the same step within 0.07 ps at 28 codes (0 to 9, 124 to 132, 247 to 255), the timing run at 250 MHz with the pfd cell matches it within 0.074 ps, and the bench takes 3.0 CPU minutes with all 256 codes (the early-update timing run, which never showed an extra edge, was dropped).
