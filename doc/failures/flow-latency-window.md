# Flow: a latency window split one clock's own edges

**Seen.** With ref_d and clk_div given a source latency of 0 to 1.0 ns against ref_clk, hold repair after clock tree synthesis ended at -909.9 ps on the output `dtc_code[4]`, and the floorplan's setup repair on `div_ctrl` saw the same shift.

**Cause.** OpenSTA takes the early latency for the launching edge and the late one for the capturing edge, and removes no pessimism for a source latency. A path that starts and ends on ref_d (the code register to its output) was then timed as if the same edge came 1 ns apart.

**Fix.** ref_d and clk_div carry no source latency. The earliest ref_d is the worst case for setup from ref_clk, and the latest leaves those paths at least 1 ns of hold. The paths from clk_div are bounded with set_max_delay, as the constraints' comments say.
