# Clock gate: disabling cut a pulse on clk_out

**Seen.** Writing CTRL = 0 while locked dropped clk_gate, locked and en on the same reference edge ("Review of the margins work", finding 35): a transistor run at tt (band 0, Vc = 0.35 V, half period 109 ps) with en falling at 2870.5 ps left a last clk_out pulse of 12.0 ps peaking at 0.377 V. A copy of the clock gate bench of commit a0ec5b0 whose disable runs drop clk_gate 1 ps before en, as on one register edge (`signoff sim signoff/duffel_clock.toml clock_gate --corner tt` in the copy, schematic), counted disable_runts = 2 at tt. With en falling 13.5 sixteenths of a period after a clk_vco rise, the pulse that began as en fell reached only 0.113 V; at 14.5 sixteenths a pulse 27 ps wide peaked at 0.494 V; at 15.5 sixteenths the pulse was 53 ps wide and reached 0.683 V, a whole pulse.

**Cause.** en low closes the output buffer's gate flop at once through its reset device, not on a falling clock edge, so a clock pulse that begins as en falls is cut.

**Fix.** The sequencer closes clk_gate at least two reference cycles before en falls, so that the flop closes on a falling clock edge while the ring still runs. The clock gate bench's disable case (row clock_gate_disable) closes the gate, drops en two to three VCO periods later at 17 phases of clk_vco a sixteenth of a period apart, and counts runts on clk_out from the close until 5 ns after en falls: none at tt, ss or ff (`signoff sim signoff/duffel_clock.toml clock_gate --corner tt`, then ss and ff, on commit 7edd3ba, schematic).
