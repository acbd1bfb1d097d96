# Loop: a settling run with stand-in oscillator and divider saved no time

## Seen

To bring the loop bench under its CPU share, a settling run was tried with the oscillator, its
buffer and the divider as stand-ins fitted at the corner and the detector, pump, buffer, filter,
DTC and bias on transistors (262 of the core's 632 devices). The stand-ins carried the VCO phase
as a voltage, so that no node swung at the VCO frequency, and made each clk_div edge from the
phase. At tt, with the tt loop's settled state, the run stopped with "Timestep too small" at a
maximum step of 30, 20, 10 and 5 ps: at 0.17 ns, where the modulator's first outputs arrive
through their bridges, and at 5 ps at 1.3 ns and, with a 1 kOhm output resistance on clk_div,
at 10.9 ns, where the detector resets. These were hand runs of the loop bench's deck at tt with
the stand-ins in place of the schematic blocks.

## Cause

The transistor blocks that stay in the run set the step, as in the whole deck: the trapezoidal
solution rings from point to point on the driven nodes at steps of 5 ps and more, and the step
collapses at the detector's or the bridges' edges. With the step held near 4 ps, the run costs
0.41 of the whole deck's time a nanosecond, and the 400 ns that a settling run needs cost as
much as the whole deck's 200 ns.

## Fix

You keep the whole loop on transistors in one run at a 4 ps maximum step, which passed the same
edges, and the stand-ins were removed.
