# Noise bench: the DTC's switching points

## Seen

In hand runs of the bench's DTC deck at ss, code 128:

1. A deck with eight DTC copies, each holding one stage's input and sweeping it from 0 to VDD, took 1.6 CPU minutes at ss and stopped: "Transient op failed, timestep too small", and on a later try "Pivot for step = 1861 not found" during gmin stepping, which voids a run.
2. With the node sets of the DTC bench kept, the noise analyses stopped with "no data saved for Noise analysis".
3. The first estimate, each stage's whole integrated output noise at its switching point over its slew, gave 15 mV rms and 0.43 ps on each unloaded stage at ss, 0.58 ps on each loaded one and 1.4 ps for the chain.

## Cause

1. Behind a held stage the rest of the chain sits at its own high gain near the switching point, and the held inputs at 0 V contradicted half of the node sets.
2. The DTC bench's copies save only ref_clk and ref_d, and a .save line leaves the noise analysis nothing to keep.
3. At its switching point a stage's output resistance is high, so the whole integrated noise holds the stage's gain: kT/C times gm ro. During an edge the output leaves its rail and reaches VDD/2 within 13 to 57 ps, far shorter than that time constant, and only the noise integrated over that time moves the crossing.

## Fix

1. Each copy also holds the next stage's output at its level before a rising edge, and each held input starts at its own level and follows the shared sweep from there through a B source (VDD less the sweep where it starts high). The sweep takes 0.04 CPU minutes at ss and needs no gmin stepping.
2. The noise run drops the .save lines of the copies.
3. A stage's time noise is the change of its output noise over the window from leaving the rail (10% of the swing) to VDD/2, 2 integral of S_v(f) (1 - cos 2 pi f t_w) df, over the slope there. For a current on a capacitance this is S_i t_w / (2 C^2). In `signoff sim signoff/duffel_clock.toml noise --corner ss --out build/signoff/noise.ss` the eight stages at code 128 give 177 to 345 fs each and 0.76 ps an edge.
