# Ring drift at ss and the header reference resistor

**Seen.** With Rring at 8.5 kOhm the drift runs of the ring bench (`python3 benches/ring.py --drift` under `signoff sim`, schematic) gave 0.0434 %/C at ss, against the plan's aim of 0.04 %/C; tt and ff gave 0.026 and 0.032 %/C. The ring slows hot at Vc = 0.25 V and speeds up hot at Vc = 0.45 V at every corner: at ss band 15 drifts -0.043 %/C at 0.25 V and +0.012 %/C at 0.45 V, at ff +0.032 %/C at 0.45 V.

**Cause.** The tuned part falls with temperature against the fixed part, so the drift turns about 0.045 to 0.055 %/C over the window at each corner, and ss sits lower than ff by about 0.025 %/C. Nothing in the bias cell moves one end of the window or one corner alone, so the reference can only place that spread between the limits.

**Attempts.** A larger fixed current moves every point down (7.5 kOhm: ss 0.053 %/C at band 15, Vc = 0.25 V). A 128-fin sense device makes the fixed current fall faster and moves every point down further (ss 0.058 %/C); its effect on the two ends differs by only a fifth, no more than a change of current does.

**Fix.** Rring is 9.1 kOhm, which cuts the fixed current by 7% and places the worst drift at 0.039 %/C at ss (band 15, Vc = 0.25 V, falling), 0.038 %/C at ff (band 14, Vc = 0.45 V, rising) and 0.033 %/C at tt (band 12, Vc = 0.45 V, rising). The ring rows hold: range_low 1.97, 1.90 and 2.07 GHz and range_high 5.55, 4.78 and 6.50 GHz at tt, ss and ff, band_overlap at least 32.5%, and a step from band 0 of 6.4, 5.7 and 7.5%. The margin to 0.04 %/C is about 0.001 %/C at ss and ff, close to the change that the bench's own timing makes (0.0005 to 0.0009 %/C when its first window grew from 1.7 to 2.2 ns).

The model bench, which takes the drift from its own tables at 40 and 105 °C (`make sim BENCH=model CORNER=ss`, and `tt`, `ff`, schematic), gives ring_drift 0.0332, 0.0389 and 0.0380 %/C at tt, ss and ff with 9.1 kOhm, against 0.0268, 0.0429 and 0.0323 with 8.5 kOhm in the clean-clone run on commit 6a2f6ab. The same runs give bandwidth 5.82 to 6.87 MHz, phase margin at least 56.3° and a least lock-window margin of 45.5 mV at ss (55.0 before).
