# Ring bench measurement window

**Seen.** The first ss run of the ring bench stopped at band 14 with `frequency: fewer than three edges after the start time`. Each Vc step held 2.0 ns, of which 1.4 ns was measured, and band 14 at Vc = 0.45 V ran at 2.09 GHz, so the window held two rising edges.

**Cause.** A window of length L holds at least three rising edges only when L is at least three periods.

**Fix.** Vc is stepped through 10 Ohm instead of 20 Ohm into C2, so it settles to 0.1 mV within 0.3 ns, and each window now measures 2.2 ns (the first 2.2 ns after a 1.2 ns start-up). That holds three rising edges down to 1.36 GHz, below the slowest point of every corner (1.49 GHz, band 15 at Vc = 0.45 V and ss).

The ring with the slvt stages and the degenerated tuned header is faster at its slow end, so the windows were shortened to save time: the first holds 1.7 ns after the start-up, and each later one 1.7 ns after its step. That holds three rising edges down to 1.77 GHz, below the slowest point of every corner (1.96 GHz, band 15 at Vc = 0.45 V and ss).
