# Loop at ff stopping at a 2.5 ps step

**Seen.** With the settled start, the loop bench at ff stopped with "timestep too small" 125 ns into the 200 ns run at a 2.5 ps step, then passed on its retry at 2 ps (lock_error 8.36 ps, `make sim BENCH=loop CORNER=ff`, schematic). The failed attempt cost about 25 CPU minutes, and the two runs together 57, which brought the bench within about 12 minutes of its 90-minute time-out in a run beside the other benches.

**Fix.** The bench starts ff at 2 ps and retries at 1.5 ps; tt and ss keep 2.5 ps and 2 ps.

**Seen again.** With the sampler in the core (commit 5ec56b7, loop bench, schematic), the 200 ns run at ff stopped 69.39 ns in at 2 ps, 37 ps after ref_d and clk_div rose 2 ps apart, while the sampler decided near balance, and ran again at 1.5 ps; and at tt the placing run stopped at 4 ps. Short decks of the first 2 ns of the ff run (the bench's own files, the pump off) stopped at 4 ps 0.170 ns in, as ref_d falls and the detector's up latch sets, with the co-simulated logic in place or replaced by fixed sources.

**Cause.** A step of 3 to 4 ps across the fastest switching at ff (-40 °C) sometimes puts a Newton iterate on NaN, and ngspice cannot step back from it:

| Finding | Evidence |
|---|---|
| The solution is NaN at every retry | `set ngdebug` prints "node ref_clk is nan", the first node of the list, at each shorter step down to 5e-24 s, hence "cause unrecorded" |
| The retry starts from the failed iterate | the kit's OSDI devices read the last Newton solution, not a prediction from the last accepted point, so no shorter step recovers |
| The accepted state is sound | the same nodes started with `uic` at 0.170 ns, which enters the switching at short steps, ran through |
| No single node | 2.4 fF more on the sampler's clock1, on ref_d or on the detector's u1, up_n and ref_n moves the first stop to the divider's first cell at 0.62 ns; on the detector's latch nodes u2, u3, d2 and d3 it does not |
| Not the tolerances or the solver | itl4 from 2 to 100, trtol 50, xmu 0.3, gmin 1e-8, rshunt 1e9 or 1e12, KLU, a breakpoint every 20 ps: the same stop or one before 1.6 ns; Gear stopped at 1.4 ns (4 ps) and 1.66 ns (3 ps) |
| Not the device model's range | one nmos_rvt and one pmos_rvt at ff, -40 °C give finite currents over ±30 V on drain and gate, and finite charges over 3 V swings |

**Cause at tt.** The sampler. The tt deck of the same commit (pump on, 4 ps) stopped at 1.540 ns, 47 ps after ref_d and clk_div rose together; without the sampler it ran 8 ns through that edge pair and the next. Holding the sampler's trim at code 0, away from the locked skew, ran that 8 ns deck through too, but in the whole bench (loop bench, tt, trim at code 0) every 4 ps run still stopped within 0.2 CPU minutes, and at ff a 32 ns trim run stopped at 2 ps; at ff without the sampler the 3 ps deck ran 8 ns through (2,724 points), with it, trim at code 0, it stopped at 1.648 ns, 24 ps after ref_d rose 128 ps behind clk_div.

**Fix.** The loop decks carry the sampler's input cell (`sampler_input`) in place of the whole sampler: it is the whole of the sampler's load on ref_d and clk_div, the DTC bench's sweep copies carry the same cell (within 0.003 ps of the whole sampler), and these decks read no decision, so early is held low. The steps go back to 4 ps at tt and ss and 2 ps at ff, where the decks without the sampler ran through. The deck also solves with KLU: the same waveforms to the printed digits over 2 ns of the ff deck (1,030 points at 2 ps), for about a tenth less CPU (46.5 against 50.2 s over 6 ns, side by side). The whole sampler in a loop deck stays open: it needs ngspice to restart a failed step from the last accepted solution, or a sampler latch slow enough for the step. The power bench carries the whole sampler.

**Seen with the input cell.** The 200 ns deck at ff with the sampler's input cell in the core (its state, reference and code from the loop bench at ff on commit 2a51a67, the first 24 ns, schematic) stopped with "timestep too small" 1.117 ns in at 4 ps (0.20 CPU minutes) and 5.957 ns in at 3 ps (0.55 CPU minutes), so ff stays at 2 ps and the loop bench at ff stays above 30 CPU minutes: its 200 ns run alone took 24 of them.
