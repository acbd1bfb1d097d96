# Loop: clk_div edges moved with the reference edges before them

## Seen

Placed from the pump-off trim run, the closed loop at tt put the step edge 0.33 ps past its grid
and 0.45 ps from the model at cycle 1, against 0.5 ps allowed (`signoff sim
signoff/duffel_clock.toml loop --corner tt` on the working tree after commit 21342dd, before the
placing run was added, schematic). A
pump-off run with reference edges 0, 1 and 2 moved by 0.82, 2.39 and 3.59 ps moved clk_div edges 1
and 2 by -0.27 and -0.12 ps, with the pump off (hand runs of `benches/loop/loop.sp` in a copy of the
run folder).

## Cause

Not isolated. The detector's inputs load clk_div while both edges arrive within a few ps, and the
moved breakpoints change the time steps over the ring.

## Fix

After the trim, where the last pump-off run left an edge up to the anchor more than 0.5 ps from
its grid, a short pump-off run puts edges 0 to 2 where the closed-loop run puts them, step
included, and the bench places the edges once more from it. At tt that moved edges 1 and 2 by 0.28
and 0.09 ps; the step edge then stood 0.07 ps past its grid and 0.20 ps from the model at cycle 1
(loop bench on commit 0e6f12d). The run costs 0.59 CPU minutes at tt and 0.78 at ff; at ss the
trim left the edges within 0.34 ps and the bench ran none.
