# Power bench: clk_out off frequency after a zero start

## Seen

With the ring's band found by search (band 1 at tt, 4.5253 GHz at vmid, lock point 0.3530 V), the
power bench's run at ratio 18, started with `uic` from every node at zero and the reference at an
arbitrary phase, gave clk_out at 4.352 GHz over its 20 to 40 ns window, 3.3% below 4.5 GHz, and
the bench stopped on its 2% check.

## Cause

From zero the bias, pump and dump buffer start up while the detector already sees edges at an
arbitrary phase, so the pump moves Vc well away from the lock point and the loop is still pulling
in over the window.

## Fix

You start the power run from the settled core, as the loop bench does: every node comes from the
settling run, Vc and the filter stand at the lock point, and the first reference edge falls on the
first divider edge. clk_out then runs at 4.499 GHz over the window and the core draws 2.173 mW at
tt (`signoff sim build/configs/duffel_clock_loop.toml power --corner tt`, schematic).
