# Loop: frequency from a window's first and last edges

## Seen

Pump-off runs at tt from the state of a loop run (hand runs of `benches/loop/loop.sp` in a copy of
its folder, schematic) gave, over 5 ns windows, frequencies from the first and last clk_vco edges
that wandered from -153 to +5 ppm, against -89 to -8 ppm from a straight line fitted to every edge
of the same windows. The same runs at a 2 ps step wandered as much, about 370 ppm faster.

## Cause

Each edge time carries about 0.2 ps rms: the crossing is interpolated between points up to 4 ps
apart, and the divider loads clk_vco differently from cycle to cycle. Two edges 5 ns apart then
give the frequency within about 60 ppm.

## Fix

You take each window's frequency from the slope of a line fitted to the times of all its edges,
which holds a 10 ns window within a few ppm. The preset trim uses the same fit from 15 ns to the end
of the run.
