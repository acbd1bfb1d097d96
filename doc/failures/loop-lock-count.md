# Loop: a whole-window edge count misses a ratio of 16.19

## Seen

The first count of the loop bench's lock window took the VCO edges between the first and last
clk_div edges of the last 32 reference cycles and compared them with 512 plus the carries of
16.2. For a modulator that runs at 16.19 (fraction word 12452) the two sums differ by at most one
edge: over windows starting at periods 10 to 29 from reset they differed in 10 of 20, so a loop
locked at 16.19 passed in the other half.

## Cause

A ratio error of 0.01 adds 0.32 of an edge over 32 periods, so whether a whole edge shows
depends on where the window falls against the two accumulators.

## Fix

You count the VCO edges in each clk_div period of the window and compare each count with the
ratio that the accumulator of the intended word sets for that period (`count_error`, the sum of
the differences). The carries of 16.19 fall one period later than those of 16.2 from period 21
on, so the behavioural loop at 16.19 miscounts 12 periods, while the locked loop at 16.2
miscounts none. A free-running ring divides correctly and passes this row; the skew drift row
catches it.

| Behavioural loop at tt (all stand-ins) | lock_error_ps | count_error | skew_drift_ps |
|---|---|---|---|
| locked at 16.2 (`DUFFEL_STAND_INS=all`, benches/loop.py) | 7.90 | 0 | 1.57 |
| pump code 0, ring preset 150 ppm fast (`scripts/swaps.py --cases`) | 27.06 | 0 | 10.16 |
| modulator at 16.19 (`scripts/swaps.py --cases`) | 25.54 | 12 | 4.80 |

The rows are count_error at most 0 and skew_drift_ps at most 4. The drift limit sits below the
9.6 ps of a 0.6 ps a cycle ramp (a ring 150 ppm off with the pump idle) and above the locked
loop on transistors, 2.57 ps at tt and 2.46 ps at ss, which is the tail of the 40 ps step
response in a window that starts 66 ns after the step (`signoff sim
build/configs/duffel_clock_loop.toml loop`, schematic). A ring 62 ppm off reaches it.
