# Detector and pump benches: too many CPU minutes

**Seen.** The PFD and pump bench took 7.3, 6.5 and 8.2 CPU minutes at tt, ss and ff in the last clean-clone run, and 11.66 at tt on a loaded machine (schematic, `signoff sim build/configs/duffel_clock_pfdcpu.toml pfd_cp --corner tt`). It ran 58 transients: 55 offset searches of a warm-up edge and two cycles, about 840 time points each, and three gain sweeps of 13 cycles, 5,740 points each. Each run's operating point also went through gmin stepping, about 1.1 s of the 9.5 s of a search run. The pump bench (4.10 CPU minutes at tt on the same machine) spent three quarters of its time on its own three gain sweeps.

Several cheaper settings failed:

| Change | Effect |
|---|---|
| No warm-up edge, a `.nodeset` holding the detector idle | At tt, seed 9, Vc = 0.45 V, the first pulse after the operating point carried 320 aC more than the next, and the offset read +7.54 ps against -0.44 ps |
| Gain sweep at reltol 2e-3 (tt, Vc = 0.35 V) | Gain error 8.69%, against 5.68% at 1e-3 and 4.92% at 5e-4 |
| Gain sweep at trtol 12 (same) | 7.78% |
| chgtol 1e-16 (same) | 24% |
| chgtol 1e-17, offset search | A zero moved by 0.3 to 0.4 ps |
| Gain sweep at a 100 ps step (ff, Vc = 0.25 V) | 11.13%, over the limit, and 9.12% at 50 ps with the clk_div falls moved onto the reference's, against 7.34% as before and 6.42% at reltol 5e-4 and 30 ps |
| Offset search at a 200 ps step | At ff, 44 of 55 runs stopped with "timestep too small" at the first falling edge |

**Cause.** Each input edge costs 170 to 240 time points at steps under 1 ps, where the charge tolerance sets the accuracy, so the cost follows the number of edges and operating points, not the length of the run. A gain sweep's charges differ by 110 aC from skew to skew, so 1 aC of solver error moves the figure by about 1%. At ff that error grows fastest with the step.

**Fix.** The gain sweep keeps its settings (reltol 1e-3, 50 ps, warm-up edge). The bench now:

- runs the nominal operating point once a corner, prints every node, and gives it to every run as a `.nodeset`, so that the operating point converges at once (0.15 s rather than 1.3 s);
- runs the offset search at reltol 3e-3 (100 ps step kept), and reruns a run that stalls at 1.5e-3 before 1e-3. At ff 27 of 55 search runs stalled at 3e-3 at the warm-up edge's fall, and 2e-3 and 2.5e-3 stalled there too;
- brackets only the first Vc point of each seed. At the next point, one cycle at a start skew on the line through the last two offsets, and a step along the bracket's slope, give the offset while the step stays within 2 ps.

The pump bench holds its static current at code 18 as Icp and leaves out the four large skews of its gain sweeps; the static and the sweep's currents agreed within 0.15% at tt at each Vc point. It runs the static currents as one dc sweep over Vc for each code.

The offsets scatter by about 0.2 ps from run to run. At ss, a trial with these settings moved them by +0.08 ps on average and by at most 0.54 ps from the earlier run, and two runs with the same settings differed by up to 0.27 ps.

| Figure | tt before | tt after | ss before | ss after | ff after |
|---|---|---|---|---|---|
| pfd_cp offset_max_ps | 4.47 | 4.426 | 2.774 | 2.836 | 6.487 |
| pfd_cp offset_min_ps | -3.885 | -3.752 | -6.617 | -6.25 | -2.484 |
| pfd_cp gain_error_pct | 5.678 | 5.375 | 5.11 | 5.17 | 6.955 |
| pfd_cp cpu_minutes | 11.66 | 5.056 | 8.253 | 4.895 | 8.529 |
| pump settle_error_pct | 0.09262 | 0.09262 | 0.15 | 0.15 | 0.1132 |
| pump icp_error_pct | 5.307 | 5.306 | 11.34 | 11.34 | 2.767 |
| pump gain_error_pct | 5.327 | 5.363 | 5.11 | 5.021 | 6.751 |
| pump cpu_minutes | 4.103 | 2.277 | | 1.812 | 2.177 |

Schematic, `signoff sim build/configs/duffel_clock_pfdcpu.toml pfd_cp --corner tt` (and `pump`, and `ss`, `ff`) on a machine shared with other runs, so that CPU minutes compare only within a column pair. The ss "before" figures of pfd_cp are an earlier run of the same schematic; those of the pump are its hand run after the bit-switch change (ff: 2.77%, 7.09%, 0.11%). The planted short reset delay still fails pump_gain_window at tt: 27.1% (27.71% before).

At ff the bench still takes 8.5 CPU minutes: 27 of its 55 search runs stall at reltol 3e-3 and rerun at 1.5e-3, and its gain sweeps take 6,150 points each.
