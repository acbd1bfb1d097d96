# Flow: detailed routing takes most of the CPU

**Seen.** The first complete run (`signoff sim signoff/duffel_clock.toml flow` on af55b3b, two threads) took 34.4 CPU minutes, against about 8 planned for the flow. Detailed routing took 27.0 of them (1,618 s): its first pass left 2,349 violations (945 end-of-line keep-outs on M2, 444 rechecks, 173 shorts), and the later passes took them to 229, 151 and 0. Global routing and its repair took 3.2 minutes, and everything before it about 4.

**Cause.** The logic maps to about 8,000 ASAP7 cells at 48% of a 53.7 µm square, and the router's first pass on ASAP7's M2 and M3 leaves thousands of spacing violations to repair, whatever the congestion (13% of the routing resource is used).

**Fix.** None yet. The next steps to try are a lower core utilisation, fewer cells (the two serial dividers and the 28-bit by 21-bit rescale product are most of them) and fewer router passes. The bench's time-out is 30 minutes of wall time at two threads.
