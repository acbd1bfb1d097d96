# Auto-zero tie in the model

**Seen.** The first run of the model's `offset_error` scenario on the synthetic set (sampler offset 0, 1 ps a trim step, planted detector offsets of -10 to +10 ps) read -9, -4, +1, +6 and +11 steps: an error of exactly +1 step at every offset. The logic bench's auto-zero case read +1 for sampler offsets of +6 and -6 ps.

**Cause.** The zero's threshold fell exactly on a trim code, and the model's sampler answered a tie with early every time. The zero's trim then alternated between that code and the one below (its mean half a step low), while the loop's skews spread about the same code with early just under half the time, so the loop's trim alternated between that code and the one above (half a step high).

**Fix.** The model's sampler resolves an exact tie while zeroed by turns, as a balanced latch resolves at random, so the zero's trim stays on the code. The same scenario then read every planted offset exactly (0.000 steps). A tie of the loop's own can still read one step off, within the row's limit.
