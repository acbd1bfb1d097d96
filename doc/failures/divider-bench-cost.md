# Divider: the bench cannot take a longer step

**Seen.** The divider bench took 14.5 CPU minutes at tt (schematic, `signoff sim ... divider --corner tt`), about 74,000 time steps at a 4 ps limit. At 2.5 GHz, where a clk_vco cycle is 400 ps, a longer limit failed every time: ngspice stopped with "timestep too small" at 0.16 to 0.19 ns, during the supply ramp, at 5, 6 and 10 ps. With a breakpoint every 2 ps through the supply ramp it stopped at 0.35 ns (10 ps) and 0.93 ns (8 ps), and with one every 2 ps over the first 3 ns at 3.3 ns (8 ps). With the ratio sequencer replaced by fixed levels it stopped even at 4 ps, at the detector's reference input (`xload.ref_n`), so the sequencer is not the cause. Gear integration (`method=gear`) stopped at 0.19 ns at 4 ps.

**Cause.** ASAP7 fails to converge in this deck once a step much over 4 ps meets an edge, as the deck's own note says, and a step costs about 9 ms (3.5 Newton iterations on some 330 devices), so the cost follows the number of clk_vco cycles.

**Fix.** The bench keeps the 4 ps limit and simulates fewer cycles: two start periods rather than three, the fixed ratios at 4.95 GHz folded into the alternating sequence (the first period of each ratio is its fixed period), a shorter tail after the last period, three power periods rather than five, and clk_div loaded by a copy of the detector's clk_div input, read from the pfd cell, except at the top frequency, where the whole detector stays. At tt clk_div rises 14.9 ps after clk_vco with the copy and 15.0 ps with the whole detector. The bench, with the new top-frequency run, takes 9.5, 10.1 and 12.5 CPU minutes at tt, ss and ff (64,000 steps at tt), not the 3 that was aimed at: the ratios at 2.5 GHz alone need about 21,600 steps. At ff every run stopped at 4 ps early in its start (the power run at 2.34 ns) and finished at 3 ps, the bench's second step.
