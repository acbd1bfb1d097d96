# Noise bench: kicks bunched in part of the cycle

## Seen

The first kicked run of the ring at ss (band 1, Vc = 0.3406 V, a hand run of the bench in a scratch folder) placed its kicks one every five cycles from the period of the 4.05 GHz target, with each node's sixteen kicks a sixteenth of a cycle apart. Measured against ring_p's rising edge, they landed between 0.00 and 0.37 and between 0.61 and 0.97 of the cycle, and none in between, where ring_n's sensitivity climbs from 2e12 to 14e12 rad/C. The ISF means of the three nodes came out at 3.8e12, 4.7e12 and 7.3e12 rad/C, though the stages are equal.

## Cause

The ring ran at 4.0458 GHz, 0.1% below the target that the tuning table's interpolation gives at the lock Vc. Over 240 cycles the kicks slipped by a quarter of a cycle against the ring, and that slip folded the planned phases onto each other.

## Fix

The bench now runs the warm-up alone first (5 ns, about 0.13 CPU minutes at ss), fits the period to its last eight edges and places each kick on its phase after one of those edges; the kicked run repeats the same warm-up and checks that its period agrees within 1e-4. In `signoff sim signoff/duffel_clock.toml noise --corner ss --out build/signoff/noise.ss` the kicks land within 0.015 of their planned phases, and the three nodes' means agree within 20% (4.7e12, 5.4e12 and 5.7e12 rad/C).
