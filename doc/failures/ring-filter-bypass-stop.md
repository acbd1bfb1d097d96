# Ring header filter through a short stop

**Seen.** With the header filter's bypass closed by preset alone, the clock_gate bench at tt (`signoff sim signoff/duffel_clock.toml clock_gate --corner tt` on commit ac5cd58, schematic) stopped with "toggle phases leave gaps of 0.208 and 0.224 of a period". The gate run's ring ran at 226.8 ps against 219.5 ps in the period run, 3.3% slow, and was still recovering 15 ns later. A copy of the deck that recorded the filter put it 6.5 mV above its operating point 0.5 ns after en rose.

**Cause.** preset is high while en is low, so the bypass tied the 32 pF filter to vbias_ring, which the bias cell's disable device pulls to the supply. The filter rose for as long as en stayed low (5 ns in the gate run, 1 ns in the period run), so the two runs started from different filter voltages, and the ring needed the filter's recovery time, about 70 ns, to come back.

**Fix.** The bypass gate is a NAND of preset and en, so the bypass is open while the ring is stopped, and the filter keeps its bias through a short stop. After a long stop the filter has drifted to the supply, and the bias cell recharges it through the bypass within the bias wait (ring_start bench). The same clock_gate run then passed, with a period of 217.64 ps, the first steady clk_vco rise 0.577 ns after en and phase gaps of 0.96 sixteenths, and the recorded filter stayed within 0.12 mV of its operating point.
