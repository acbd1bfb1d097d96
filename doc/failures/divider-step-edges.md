# Divider: no step plan beats the 4 ps pulse-clocked run

**Seen.** The divider bench took 9.9 to 11.2 CPU minutes at tt (schematic, `signoff sim` of the divider bench at tt on a copy of `signoff/duffel_clock.toml`, the spread from the load of the machine), some 66,000 steps over 213 ns of transients, 3.5 Newton iterations a step and 2.5 ms an iteration, nine tenths of it in device evaluation. These were tried against it, one deck at a time at tt unless named:

| Change | Result |
|---|---|
| 5 ps limit | the 4.95 GHz run passed (24,900 steps against 29,700, counts unchanged, clk_div edges within 0.53 ps); the top-frequency run stopped at 0.19 ns |
| 6 to 12 ps limit, trapezoidal or Gear | stopped between 0.17 and 7.6 ns |
| reltol 1e-2, or vntol 1e-4 with abstol 1e-9 | 6 to 8% fewer iterations at the same steps |
| chgtol 1e-16 to 4e-16 with a 10 to 20 ps limit | the kit's charges then set the step, at 1 ps through each edge, for as many iterations as the 4 ps limit |
| clk_vco written as an expression of time, the same wave as the pulse without its breakpoints | 16% fewer steps at tt and ss (55,000 at tt), but at ff the 2.5 and 4.95 GHz runs stopped at 3 ps as well as at 4 ps (32.1 and 37.6 ns) |

**Cause.** Every stop is "timestep too small; cause unrecorded" as clk_div or the first cell switches, and where it comes follows the step and the corner, not the integration method or the tolerances. A pulse source puts a breakpoint at each corner of each clk_vco edge, and ngspice restarts the step at a tenth of the limit after each one, so the deck meets the switching that follows an edge with short steps. Without the breakpoints it meets that switching at the full step and stops more often.

**Fix.** The bench keeps the pulse clock and the 4, 3 and 2 ps retries. A failed attempt keeps its log as `divider_<step>ps.log` and the progress line says where it stopped. The cost follows the simulated time: the ratios at 2.5 GHz alone need some 21,600 steps, so a bench of four CPU minutes needs fewer simulated nanoseconds, not a longer step.

In the clean-clone run on commit dff3756, with two benches at a time, the divider bench took 4.00, 3.93 and 4.94 CPU minutes at tt, ss and ff.
