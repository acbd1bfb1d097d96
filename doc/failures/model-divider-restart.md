# Model: divider restart after a stop

**Seen.** In the real-number model, clearing `stop` after the divider had been stopped aborted the run with a Verilator timing error ("Encountered process that should've been resumed at an earlier simulation time"). The smallest logic bench scenario showed it: lock at N.F = 16.2 on the synthetic block set, 2000 cycles, `stop 1`, one cycle, `stop 0`. Stops of 10 and 300 cycles, and a stop followed by CTRL = 0 and a new start, aborted the same way. The test of the restart (tests/test_model.py, `test_divider_restarts_after_a_stop`) fails the same way for all three stops when it is run on the divider of commit 3a74e64.

**Cause.** Two processes woke on the fall of `stop`: `always @(vco_revision or stop)`, which schedules the next output edge, and `always @(negedge stop)`, which starts the count again. Verilator ran the first one first. It still held the VCO crossing from before the stop, which it keeps on purpose, since a passed crossing normally has only the divider's delay left to run. It therefore forked a delay of about -3.65 ns, 40 ps after a crossing that was 3.69 ns in the past. The restart ran next, and its new schedule cancelled that edge by its generation number, but Verilator aborts on the negative delay before then. A trace of each schedule in the 1-cycle stop showed the two calls in that order.

**Fix.** One process now takes both events: it restarts the count when it sees `stop` fall, then schedules, so no schedule can read the crossing from before the stop. A schedule during a stop only cancels the pending edge. A delay due more than 1 fs in the past now stops the run with a named assertion, not a timing error. After the fix, these runs passed on commit 2beed37:
- the restart test at a held Vc for stops of 1, 10 and 300 cycles (first rise at the VCO edge after the next, plus 40 ps, within 2 fs);
- the locked restart test for stops of 1 and 10 cycles;
- the logic bench (`signoff sim signoff/duffel_clock.toml logic --out build/signoff/logic`, commit aaac451), whose `disable` case now starts the block again after the disable from LOST. It locked 5.71 µs after the new start, as it did from LOCKED.

**Rails.** A stop of 16 reference cycles or more with the pump enabled then took Vc past the rails: -0.010 V after 16 cycles, -6.76 V after 300 (Verilator runs on commit 2beed37, the synthetic block set). The model landed the charge of each detector pulse on C2 at the end of the pulse, and past the charge table's ±100 ps it grew the charge along the table's outer segments with no limit. The table's 22.5 µA held on for 64 ns gives 1.44 pC, which moves Vc by 0.36 V at once. On silicon the pump is on for the whole pulse while R1 and C1 take part of the charge, and the pump stops at a rail.

**Fix of the rails.** The model bench now measures the pump's source and sink current at code 18 against Vc from 0 V to VDD (DC, 15 points, at 40 °C, 105 °C and the corner's temperature) into the parameter file. A pulse longer than the charge table takes the table's charge at its end at the pulse's start, and the filter then carries Vc and the C1 node through the current table to the pulse's end, so Vc approaches a rail and stays within it; a pulse within the table keeps its charge. On the synthetic block set (model tests on commit 1fd72c1, Verilator) the 300-cycle stop takes Vc down to 0.040 V, and the loop locks again; the locked restart test passes for stops of 1, 10 and 300 cycles.
