# Flow: the trim's budget counted from the wrong edge

**Seen.** The floorplan's repair ended at -207.5 ps on the output `trim[4]`.

**Cause.** The offset monitor updates `trim` on the falling edge of ref_clk, but its output delay of 2 ns was counted from the rising edge like the other analog controls, which left the trim no time at all after the edge that launches it.

**Fix.** The trim has its own output delay on the falling edge of ref_clk, so it must settle 1 ns after that edge, 1 ns before the next rising edge at which the sampler acts.
