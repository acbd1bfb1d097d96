# Sampler: offset spread from the input stages

## Seen

With 2-fin input inverters, 4-fin second stages and a 16-fin bank stage in both paths, the sampler bench at tt gave offsets from -0.29 to +4.15 ps over the nominal netlist and 10 seeds (limit ±3 ps). Drawing seed 8's offsets on groups of devices alone put +3.5 ps on the clock and data paths and under 0.5 ps on the latch and on the banks.

## Cause

A 2-fin device has a sigma Vth of 23 mV, and the paths' first stages carried the largest offsets of the seed (-39 and -30 mV on the clock side, +22 and +31 mV on the data side). Each path has four or five stages whose delays all move with their own device, while the input pair's 11 mV moves the decision by under 0.2 ps on the sharp data edges.

## Fix

The first stages take the detector's input size (6 fins, sigma Vth 13 mV), the second stages 12 fins, the bank stages 24 fins with the banks and select drivers scaled by 1.5, and the last stages 12 fins. At tt the same run spans -1.53 to +1.67 ps, and the power rose from 4.8 to 7.2 uW.
