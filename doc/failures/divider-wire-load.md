# Divider: the ratio register fought its keepers at twice the wire load

**Seen.** With every wire load doubled to 0.30 fF (`signoff run -j 3 -D cwire=0.30f --only spec --out build/wires signoff/duffel_clock.toml`, schematic), the divider bench's top-frequency run, ratios 10 and 19 alternating, miscounted 3 periods at ss (6 GHz) and 2 at ff (10 GHz), and none at tt (7.5 GHz). At ss every 19 that followed a 10 counted 18; at ff every 10 that followed a 19 counted 11. A 19 after a 19 and a 10 after a 10 were right, and so was every period of the 2.5 and 4.95 GHz runs. At 0.15 fF all three corners counted right.

**Cause.** Ratio bit 0 reached cell 0 too late for its swallow. The bench's top-frequency deck, rerun at ss and ff with the register and cell 0 nodes saved, showed that the miscount is always one cycle, in the direction of the old bit 0, so cell 0 swallowed with the old ratio. The ratio register loads on the rise of mod1. Cell 0 sets mod0 at the next clk_vco rise and swallows at the rise after that, so bit 0 must reach its `pb` node within one and a half clk_vco cycles of mod1. In each register the output node zr was pulled up by one fin, or down by two stacked one-fin devices, against a keeper of one 40 nm fin. zr stalled near mid-rail, at 0.40 V of 0.735 V at ff for some 80 ps, until the inverter after it tripped, and the doubled wire load slowed that weak net current further:

| Run (top-frequency deck, schematic) | Bit 0 edge | rclk to `pb` | `pb` before the swallow edge |
|---|---|---|---|
| ss, 0.15 fF, before | rise | 128 ps | 109 ps |
| ss, 0.30 fF, before | rise | 194 ps | 21 ps, too late for cell 0's first stage |
| ff, 0.15 fF, before | fall | 90 ps | 53 ps |
| ff, 0.30 fF, before | fall | 135 ps | 2 ps |
| ss, 0.30 fF, after | rise | 112 ps | 102 ps |
| ff, 0.30 fF, after | fall, rise | 33 ps, 45 ps | 102 ps, 90 ps |

Of the 194 ps at ss, zr0 took 98 ps to rise. Bit 1 has the same deadline at cell 1, whose clock lags clk_vco by some 40 ps.

**Fix.** Each register's output stage (its pull-up and its two stacked pull-down devices) now has two fins, so it outdrives its keeper. No device on clk_vco or mod1 changed, so their loads are the same. rclk gains five fins of gate load and rose 0.8 ps later at ss. The bench then counted every period right at every corner and both wire loads:

| Corner | cwire | divider_top before | divider_top after | divider_ratios after | Power after (mW) | CPU minutes after |
|---|---|---|---|---|---|---|
| tt | 0.30 fF | 0 | 0 | 0 | 0.02191 | 3.91 |
| ss | 0.30 fF | 3 | 0 | 0 | 0.02107 | 3.77 |
| ff | 0.30 fF | 2 | 0 | 0 | 0.02363 | 3.56 |
| tt | 0.15 fF | 0 | 0 | 0 | 0.01646 | 4.05 |
| ss | 0.15 fF | 0 | 0 | 0 | 0.01513 | 3.77 |
| ff | 0.15 fF | 0 | 0 | 0 | 0.01885 | 4.54 |

The figures before at 0.30 fF come from the wire-load run above, where the power was 0.02177, 0.02093 and 0.02349 mW and the bench took 4.25, 4.22 and 3.90 CPU minutes at tt, ss and ff. The figures before at 0.15 fF come from the sign-off run at the specification's wire load. Every figure after comes from `signoff sim signoff/duffel_clock.toml divider --corner C -D cwire=0.30f --out build/signoff/divider_wires.C`, or the same without `-D` and with `--out build/signoff/divider.C`, schematic. The clock gate bench, which runs the same divider, met all its rows at ss (`signoff sim signoff/duffel_clock.toml clock_gate --corner ss --out build/signoff/clock_gate.ss_div`, schematic, 0 miscounts and 0 runts, 0.85 CPU minutes).
