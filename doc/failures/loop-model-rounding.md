# Loop: the model's DTC codes rounded the other way at ss

## Seen

At ss, with both loops placed on their locked grids, the model's skew rose 2.96 ps from the edge
before the step to the step edge (less the step) where the transistors' grid rose 1.01 ps, and the
two stood 1.93 ps apart at cycle 1; model_agreement gave 6.2% of the step (`signoff sim
signoff/duffel_clock.toml loop --corner ss` on commit 453141a, schematic). The model's codes over
five cycles were 28, 2, 103, 78, 53 against the transistors' 25, 0, 101, 76, 50: three codes apart
on two cycles and two on three, which the bench's code match accepts.

## Cause

Five additions of 13107 fall one short of 2^16, so after about 6250 more cycles than the
transistors' modulator, the model's accumulator stood about 1250/65536 lower, 2.4 codes at G 126.
Each code is the lateness times G, rounded, and at G 126 the five cycles of the pattern fall at
fractions of a code 0.2 apart, so a shift of 2.4 codes rounds two of them up and three down. Each rounding
moves an edge's DTC residual by up to a DTC step, 1.96 ps at ss. At tt G is 130, the fractions all
fall on whole codes, and the same shift rounds every cycle alike.

## Fix

After the start whose pattern falls on the transistors' cycles, the bench settles the model 250
cycles longer at a time, which moves its codes about a tenth of a code, until they stand one fixed
number of codes from the transistors' on every cycle. At ss the model then settles 6751 cycles,
its codes stand +3 from the transistors' on every cycle, the two stand 0.14 ps apart at cycle 1 and
model_agreement gives 1.6% of the step (loop bench at ss on commit 0e6f12d, schematic).
