# Noise bench: the ring's rail left free halved the header's noise

## Seen

The first noise analyses of the ring held only ring_n, stage2 and ring_p at each phase and left the rail free. A check at ss (band 1, Vc = 0.3406 V, hand runs of the bench's ring decks in a scratch folder, before the bias cell's Rring moved to 9.1 kOhm) drove 20 µA of DC into the rail in a transient: the ring sped from 4.0458 to 4.0778 GHz, 1.6e12 Hz/A, so a noise current on the header moves the phase by 2 pi 1.6e12 = 1.0e13 rad/C. Held at 0.30 V, the rail takes 1.06e-10 A/sqrt(Hz) of white noise from the bias cell's ring reference diode (nring_diode), but the estimate with the rail free gave that diode the weight of only 5.4e-11 A/sqrt(Hz) on the header.

## Cause

With the rail free, each operating point stands the stages in for the rail's capacitance. At the phases where the stage that is charging has barely turned on, the header's noise current returns through the header's own output resistance instead of reaching a node. In the ring the rail's capacitance takes that charge and passes it on to the next stage within the cycle.

## Fix

The noise deck holds the rail too, at its transient voltage at each phase, and the kicked run kicks it like the ring nodes. Its sensitivity is flat within ±15% over the cycle, with a mean of 9.98e12 rad/C, which matches the DC injection. The stage PMOS devices join the rail to a node, so their noise enters the one and leaves the other: the bench turns the sign of their rail amplitude, found from the ring netlist.
