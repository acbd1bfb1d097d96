# Loop at ff stopping at a 2.5 ps step

**Seen.** With the settled start, the loop bench at ff stopped with "timestep too small" 125 ns into the 200 ns run at a 2.5 ps step, then passed on its retry at 2 ps (lock_error 8.36 ps, `make sim BENCH=loop CORNER=ff`, schematic). The failed attempt cost about 25 CPU minutes, and the two runs together 57, which brought the bench within about 12 minutes of its 90-minute time-out in a run beside the other benches.

**Cause.** Not isolated. The ff corner has the fastest edges, and the kit's devices do not shorten the step at edges by themselves.

**Fix.** The bench starts ff at 2 ps and retries at 1.5 ps; tt and ss keep 2.5 ps and 2 ps.
