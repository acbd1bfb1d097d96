# Loop: no operating point for the whole core

## Seen

The closed-loop deck at tt, started without `uic` and with `.ic` on Vc, the filter's zero node and
ring_p, found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and
ngspice's transient operating point (its default 100 ns step) all failed in 45 s to 4 min, with
`singular matrix` warnings on internal nodes of the ring's base load and band capacitors. It
failed the same way with the modulator replaced by fixed sources, with the ring stopped (en low),
with `rshunt=1e10` and with `gmin=1e-10`, and in the oscillator deck (bias, ring, buffer and
divider) alone. A transient operating point at a 2 ps step over 2 to 5 ns converged in 25 to 45 s;
at a 10 ps step over 20 ns it failed.

With the co-simulated modulator in the deck, ngspice solved the operating point a second time
once the logic's outputs had settled, and that second solution failed even where the first had
converged.

With the reference held low while the core settled, the detector ended with dn set (clk_div rose
once during the settling), so the pump would have sourced into the filter from the first instant
of the run. `.ic` on the detector's latch nodes does not help: a transient operating point takes
`.ic` as a starting value, not a clamp.

## Cause

Newton starts from the balanced ring, floating band-capacitor nodes and the divider's dynamic
nodes, and no stepping reaches a solution from there. The second solution comes from the bridges
between the logic and the analog nodes, which start at their undefined level and then move to the
reset values.

## Fix

You settle the core first in `benches/loop/start.sp`: the logic stands at its reset values, Vc,
the filter's zero node and ring_p start from the preset, the reference source is high with
ref_clk starting low, and a 10 ns transient at a 2 ps step runs from there. The detector sets up
on the reference edge and is reset by the first clk_div edge. The bench takes every node's value
at the instant 1.5 ns before the next clk_div edge, while the detector is idle, sets Vc and the
zero node back to the preset, and writes them as `.ic` lines. The loop and power decks run
without `uic`: the `.ic` lines hold every node while ngspice solves the operating point, so Newton
solves only the devices' internal nodes and converges at once, and the logic's output bridges
start at their reset levels so that the second solution meets the same circuit. The reference
starts high in the loop decks as in the settling run, and the bench puts its first edge on the
first clk_div edge. At tt and ss the first edge pair after the 40 ps step then shows 39.9 ps, and
Vc answers in the first reference cycle.
