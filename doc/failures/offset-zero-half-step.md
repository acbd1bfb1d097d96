# OFFSET one step off at zero offset

**Seen.** The model bench's offset_error row read OFFSET -1 at tt and +1 at ff for a planted detector offset of 0 ps (errors of exactly one trim step, at the row's limit), with ties of the 16-window difference rounded away from zero.

**Cause.** The zero's trim, with no skew to spread its decisions, alternates between two codes and means k + 0.5. The loop's trim, spread by the residue's pattern at 16.2, often sits on one code. With no offset of the loop's own the two means then differ by half a step, and a tie rounded away from zero reads one step.

**Fix.** The monitor rounds ties of the difference toward zero, alike on both sides, and tt then read 0 at 0 ps (worst 0.535 steps over the five offsets). At ff the zero's mean sits 0.47 step below its threshold and the loop's just above, no tie, and 0 ps still reads +1: the error of two one-step quantisers without noise reaches one step, and only a zero with dither, or a finer trim, takes it lower.
