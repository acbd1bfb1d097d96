# Loop: edge 1 on the other side of the accumulator's wrap

## Seen

The model's locked loop placed the edge before the step at 0.65 ps and the step edge at 42.38 ps,
1.73 ps more than the step (`signoff sim signoff/duffel_clock.toml loop --corner tt` on commit
86d1e98, the model's response in model_step.csv). Its DTC codes there were 28 and 2. The
transistors' modulator, two edges after reset, gives those edges codes 130 and 130: edge 0 keeps
the code that reset leaves, and edge 1 has an accumulator of exactly zero, whose lateness is a
whole VCO period. With the bench's DTC table at tt, code 130 delays 2.25 ps more than a VCO period
while code 0 delays nothing, so edge 1 placed on its own code's residual would have stood 2.1 ps
from the model at cycle 1.

## Cause

The model's accumulator has run about 5000 cycles longer. Five additions of 13107 fall one short of
2^16, so its residues sit about 1008/65536 below the transistors' and reach zero from below, where
the lateness is near zero and the code near 0.

## Fix

The bench places every edge on the residual of its steady state, the accumulator's pattern
continued back over the edges that reset left, with an exact zero taken as a whole period (code 0).
Edges 0 and 1 are each placed on their own skew, since their codes on the lines differ from their
steady codes, and the grid runs a reference period apart from edge 2, the first edge whose code is
its steady one. The pump-off runs check the residuals: the skews of edges 2 to 7 less their grid
stayed within 0.49 ps of each other at tt with the ring 4.6 ppm off, and within 0.38 ps at ss with
the ring 2.3 ppm off (loop bench on commit 0e6f12d, schematic).
