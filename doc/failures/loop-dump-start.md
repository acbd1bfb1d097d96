# Loop: the dump node far from Vc at the settled instant

## Seen

The loop bench at tt took its settled state at 2.608 ns of the settling run, with the dump node at
92.7 mV against Vc at 338.6 mV and still rising about 20 mV/ns (`signoff sim
signoff/duffel_clock.toml loop --corner tt` on commit 86d1e98, schematic). The closed-loop run
started from there: each steering event before the dump node reached Vc moved charge between the
pump's source and sink nodes and Vc, so the edge before the step took far more charge than the
pump table gives, the preset trim saw Vc below its preset and the ring ran about 100 ppm slow
through the run while the trim reported +11 ppm. The model comparison gave 9.9% of the step.

## Cause

The settling run starts from `uic` with only Vc, the filter's zero node and ring_p set. The dump
buffer's output stage starts with its gates at 0 V and slews the 1 pF dump capacitor up to Vc,
which takes about 25 ns, while the detector is idle only until 4.3 ns.

## Fix

You preset the bias cell, the pump, its buffer and the code lines from an operating point of the
pump deck at the preset Vc, with the dump node at Vc, and the bench refuses a settled instant at
which the dump node stands more than 2 mV from the preset. The core settles with the pump off
(`doc/failures/loop-settling-pulse.md`). The dump node then stands -0.55, +0.22 and -0.07 mV from
the preset at the settled instant at tt, ss and ff (2.80, 6.83 and 2.47 ns; loop bench on commit
0e6f12d at tt and ss, 3ed5011 at ff, which differ in a comment), and the settled state starts it
at Vc. The power bench, which uses the same settling run, was left as it was.
