# Sampler: no operating point with the auto-zero select at ss, -40 °C

## Seen

With the auto-zero pin added, the sampler bench's probe at ss, 0.665 V, -40 °C stopped at the first run of most seeds: ngspice reported a singular matrix at the new select nodes (data_zero, data1), gmin and source stepping failed, and the transient ended with "timestep too small; trouble with node zero". The same deck ran at tt. Dropping the nodesets on zero and zero_n let the nominal run through but not seeds 1 and 2.

## Cause

The operating point of the whole flop, with its latch, the set-reset latch and two new NAND2 stacks, has several solutions near the rails at a cold slow corner, and the solver's stepping found none of them from the nodesets.

## Fix

The deck starts the transient from its list of node voltages without an operating point (`.ic` and `uic`). The warm-up edge pair at 0.2 ns and the fall of zero at 0.1 ns set every node before the first counted decision at 1 ns, so the counted decisions do not depend on the start. The probe then ran all ten seeds at both crossings with no stalled run.
