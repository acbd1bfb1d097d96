# Sequencer: a disable cut the last clk_out pulse

**Seen.** The design review (section "Review of the margins work", finding 35) wrote CTRL = 0 while locked: clk_gate, locked and en fell on the same reference edge. In its transistor run at tt (band 0, Vc = 0.35 V, half period 109 ps) en fell at 2870.5 ps and left a last clk_out pulse of 12.0 ps that peaked at 0.377 V, a runt. The logic bench's case `disable` on the logic of commit 3152e49 (`signoff sim signoff/duffel_clock.toml logic` in a copy of commit 643ad2a with that commit's `band_search.sv` and `sequencer.sv`, model) gives clk_gate falling 0.00 reference cycles before en, from LOCKED and from LOST.

**Cause.** The sequencer went from any state to OFF when EN fell, and the output buffer closes its gate from en at once, whatever the phase of the clock; only clk_gate is sampled on a falling clock edge.

**Fix.** A stop state: when EN falls while clk_gate is open (LOCKED or LOST), the sequencer closes clk_gate and drops locked, holds en high for two reference cycles and then goes to OFF. The same bench on commit 643ad2a gives clk_gate falling 2.00 reference cycles before en from LOCKED and from LOST, and a new start after the stop locks (model). The transistor run of a disable at the new timing belongs to the clock gate bench and was not made here.
