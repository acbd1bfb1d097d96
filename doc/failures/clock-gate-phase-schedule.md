# Clock gate bench phase schedule

**Seen.** The clock gate bench places its 17 closes and opens of clk_gate one sixteenth of a VCO period apart, from the period of a short run without the divider. At ss the first version stopped with `toggle phases leave gaps of 0.169 and 0.169 of a period`: the short run measured 196.89 ps, while the long run ran at 197.3 to 197.45 ps, so the phases drifted and bunched over less than a period. In an earlier version the short run raised en on the supply ramp and read 179.04 ps against 180.26 ps at tt.

**Cause.** Vc was charged from zero through 100 Ohm into 4 pF, which settled over several nanoseconds, and the short run gave it only 1 ns before en against 5 ns in the long run. With en on the supply ramp the bias also started from a different state.

**Fix.** Vc starts at its value (`.ic`), the short run raises en 1 ns after the supply and measures from 2 to 3.3 ns after en, and the bench checks the largest gap between the phases of its closes and of its opens (at most 1.5 sixteenths) before it judges the gate. The gaps are now 1.00 to 1.04 sixteenths at tt, ss and ff.
