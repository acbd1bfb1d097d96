# Sampler: the trim step was not uniform

## Seen

The sampler's binary trim bank, with each select driver at four bank fins a driver fin (three for bit 0), gave 0.61 to 1.35 ps a code at ff, 125 °C, 0.665 V (schematic, sampler bench on af542ab) and 0.75 to 1.06 ps at tt (schematic, sampler bench on 230806b). The first codes stepped least: at tt the latch clock rose 5.47 ps later at code 8 than at code 0 and 8.41 ps later at code 16 than at code 8, and the clock's 20 to 80% rise grew from 4.3 ps at code 0 to 7.3 ps at code 8 (schematic on 230806b, the bench's deck with the clock nodes written out, one cycle a code). The nominal offset at code 16 drifted 2.6 ps over the corners and crossings, from -0.34 ps at ff, 125 °C, 0.665 V to +2.28 ps at ss, -40 °C (schematic on 230806b, the bench's centre search alone).

## Cause

On the falling clock edge the bank's channel charge left through the select driver. A weak driver let the select node leave its rail, so a selected bank stayed on below its own threshold and held the tail of clock3's fall, which slowed the latch clock's rise as well. How much it held depended on the other bits and on the corner, so the step was neither binary nor uniform, and the centre moved with the corner.

## Fix

Each select driver has one fin a bank fin, so the select stays on its rail. With these drivers the latch clock rose 7.52 to 7.58 ps later each 8 codes at tt, and its rise stayed at 4.2 to 4.8 ps over the codes (same deck). The nominal offset at code 16 then read +1.9 to +2.5 ps over the corners and crossings (same search), so the data path's fixed bit 4 grew from 88 to 100 fins to bring it back near zero. A segmented or thermometer-coded bank was not needed: the bits are uniform once their selects hold.

| Case | Step, least / most (ps) | Span (ps) | Offset at code 16 (ps) | offset_max / offset_min (ps) |
|---|---|---|---|---|
| tt | 0.895 / 0.993 | 29.10 | -0.03 | 1.392 / -1.933 |
| ss | 0.935 / 1.032 | 30.30 | +0.35 | 2.270 / -2.302 |
| ff | 0.937 / 1.018 | 30.62 | -0.22 | 0.703 / -1.622 |
| ss, -40 °C | 0.802 / 0.897 | 26.70 | +0.28 | 2.187 / -2.348 |
| ff, 125 °C, 0.665 V | 1.052 / 1.124 | 33.42 | -0.28 | 1.402 / -2.457 |
| ss, R and C -20% | 0.939 / 1.043 | 30.48 | -0.09 | 1.832 / -2.750 |
| ff, R and C +20% | 0.939 / 1.046 | 30.59 | -0.03 | 0.891 / -1.431 |

Schematic, sampler bench on commit cb84bdb at each case (`signoff sim signoff/duffel_clock.toml sampler --corner ss --at temp=-40`, and so on). The same bench on the drivers before (commit 230806b; the four crossings and ff on its tree e1ac987) gave steps of 0.751 / 1.060 ps at tt, 0.817 / 1.061 at ss, 0.598 / 1.215 at ff, 0.841 / 0.938 at ss, -40 °C, 0.750 / 1.267 at ff, 125 °C, 0.665 V, 0.814 / 1.064 with R and C -20% and 0.632 / 1.215 with R and C +20%, and offset_max / offset_min of 2.661 / -0.917, 3.473 / -1.358, 1.816 / -1.243, 3.964 / -0.346, 1.593 / -2.519, 2.783 / -1.802 and 2.066 / -0.986 ps, missing the 3 ps limit at ss and at ss, -40 °C. The span at ss, -40 °C stays near 27 ps: the fix evens the step but does not lengthen the bank.
