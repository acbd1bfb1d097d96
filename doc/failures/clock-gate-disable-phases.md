# Clock gate bench disable case over repeated stops

**Seen.** The first version of the clock gate bench's disable case ran its 17 cycles in one transient: en rose, the gate opened and closed, en fell a sixteenth of a period later than in the cycle before, and stayed low 5.2 ns. At tt (`signoff sim signoff/duffel_clock.toml clock_gate --corner tt`, working tree on commit 3152e49, schematic) it stopped with `en falls leave a gap of 0.282 of a period between their phases`: the ring ran 216.8 ps in the first cycle and 224 ps in the last, so the phases of the falls stepped by about 0.036 of a period instead of 0.0625. With preset held low the ring still ran 220.8 ps in the last cycle, the phases stepped by 0.05 and the gap was 0.148. Stepping the falls sooner instead of later turned the slowing into wider steps, but the largest gap then was 1.20, 1.26 and 1.38 sixteenths at tt, ss and ff, against a bound of 1.5, worst at ff, where R and C are 20% low.

**Cause.** Preset was held high, as in the gate run, so the bypass joined the header filter to the bias cell each time it restarted with en. With preset low the bypass stays open, but in each 5.2 ns stop the filter still drifts through its 200 kΩ toward the disabled bias cell's output, as in the period stop of the gate run. Seventeen stops added up to 1.8% of the period at tt, and the phase of a fall about ten periods after en rose moved by about ten times that.

**Fix.** Each phase has its own run from the filter's operating point, with en raised 0.5 ns after the supply and preset low, as in the locked state from which the sequencer stops the block. The largest gap between the phases is then 1.00 sixteenths at tt and ss and 1.01 at ff (same command on commit 7edd3ba). The 17 runs took 1.76 CPU minutes at tt against 1.54 for the single transient, since the 5 ns watch after each fall sets the cost of both.
