# Flow: a planted constraint slip that left the output unconstrained

**Seen.** The first version of the layout fault dropped `-clock_fall` from the DTC code's setup output delay alone. The routed run with it had a worst setup slack of +16.9 ps after clock tree synthesis, the same as without it, so no row failed.

**Cause.** An output delay written without `-add_delay` replaces every delay that the port already has on the same clock. The unchanged hold line, on the falling edge, therefore removed the new setup delay on the rising edge, and the code's setup path was left with no check at all.

**Fix.** The fault drops `-clock_fall` from both lines, as a designer copying them from the rising-edge controls would. Timed on the clean run's routed database with the patched constraints, the slow corner's setup slack is -1.300 ns (ref_d) and the fast corner's -1.148 ns. Note that the flow's figures cannot show an output that a slip leaves unconstrained.
