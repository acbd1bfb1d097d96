# Noise bench: the DTC's noise grid against its short stage windows

## Seen

At tt the noise bench stopped at the DTC with "the analysis does not span the window's frequencies" ("Review of the margins work", finding 23). The even stages of the DTC at code 128 switch within 8 ps of leaving their rail at tt, and within 6 ps at ff, while the noise analyses ran to 1e13 Hz.

## Cause

A stage's time noise weighs its output noise by 1 - cos 2π f t_w, which the bench integrates to 100 / t_w: 1.25e13 Hz for 8 ps and 1.7e13 Hz for 6 ps. The grid to 1e13 Hz had been set at ss, where the shortest window is 13 ps.

## Fix

The DTC's noise analyses run to 1e14 Hz, and the bench checks every stage window against that grid before it runs them; a unit test refuses a grid to 1e13 Hz and accepts one to 1e14 Hz for an 8 ps window. In `signoff sim signoff/duffel_clock.toml noise --corner tt --out build/noise.tt.base` on 1c119d2 the stages gave 82 to 247 fs (8 to 53 ps windows), 0.51 ps an edge and 0.135 ps of output jitter, and the bench gave 8.058 ps at tt in 3.17 CPU minutes; at ss the DTC moved from 0.76 to 0.77 ps an edge.
