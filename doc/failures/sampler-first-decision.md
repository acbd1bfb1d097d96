# Sampler: the first counted decision read late

## Seen

The sampler bench on 5ec56b7 placed the warm-up edge pair at 0.2 ns, let it fall 0.5 ns later and counted from 1 ns. At code 31, tt, the first counted decision read late at a pin skew of +15.38 ps, while the second cycle of the same run, and every later cycle, read early there (schematic, the bench's deck run by hand). With the warm-up a whole cycle before the first counted edge, the first decision read early as well. A search whose flip fell next to a first decision therefore read the offset low: the bench on 5ec56b7 gave +1.042 ps at code 16, ss, where repeated cycles flip between +1.303 ps (early) and +1.323 ps (late), and 0.568 ps of hysteresis at tt against 0.400 ps with the fix.

## Cause

After a 0.5 ns warm-up pulse the flop had only 0.3 ns of precharge before the first counted edge, against 2 ns before every later one, so the first decision did not start from the state of the others.

## Fix

The warm-up reference edge now comes one period (4 ns) before the first counted edge, high for 2 ns like a counted cycle. clk_div no longer takes its own warm-up edge: it is already high at the warm-up edge for an early prior decision and stays low for a late one. The bench on 230806b, same schematic, gives +1.294 ps at code 16, ss (sampler bench, ss), and offset_max 3.473 ps there against 3.177 ps before, both over the 3 ps limit.
