# Offset monitor: the mean rounded up

**Seen.** In the logic bench on the synthetic block set at F = 0.5, a planted pump offset of +0.5 trim steps read OFFSET +1 and one of -0.5 steps read 0; a planted sampler offset of +1.5 steps read -1 and one of -1.5 steps read +2. The offset monitor's own testbench read a threshold at +4.5 steps as +5 and one at -10.5 steps as -10.

**Cause.** While following, the trim alternates between the two codes either side of the threshold, so the mean of 16 windows is k + 0.5, and the monitor added half the window count before the shift: every tie rounded up, one step away from the centre for a positive offset and one step toward it for a negative one.

**Fix.** The monitor takes the sum less 16 times the centre code, rounds its magnitude to nearest with ties away from the centre, and puts the sign back, so a planted +p and -p read as opposite values. The bench case offset_rounding plants +-0.5 and +-1.5 steps of pump and sampler offset and checks each read within one step and each pair mirrored; the old rounding misses all four pairs.
