# Ring bench window on a slow band

**Seen.** At the crossing of ff with the resistors and capacitors at +20% (`signoff sim signoff/duffel_clock.toml ring model_gain --corner ff --at rscale=1.2 --at cscale=1.2`, schematic), the ring and model_gain benches stopped with "fewer than three edges after the start time" on band 15, also after the retry at 3 ps.

**Cause.** The ring was running. Band 15 fell to 1.576 GHz at Vc = 0.45 V there, and the bench's first band is timed without a prediction in 1.7 ns windows, which hold three rising edges only down to 1.77 GHz.

**Fix.** The windows without a prediction are 2.2 ns, which hold three edges down to 1.37 GHz. The same crossing then gave range_low 1.576 GHz, range_high 5.175 GHz, band_overlap 42.7% and every ring row met, and model_gain 4.26 to 5.09 MHz with 59.5° of margin. At tt the ring rows did not move (`make sim BENCH=ring CORNER=tt`: 2.03 and 5.654 GHz, 36.03%).
