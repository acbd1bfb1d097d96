# Spur bench: the steady level leaked into the first harmonic

**Seen.** The first version of `measure.first_harmonic` read 0.48 µV for a 0.3 µV sine at 250 MHz on 0.35 V with a -30 V/s drift, sampled unevenly as ngspice leaves it (unit test, tests/test_spur.py). A sine of 0.5 mV on the same level read within 1%, so the error hid behind a large ripple.

**Cause.** It projected the samples on exp(-jωt) by the trapezoidal rule on the simulator's points merged with a uniform grid. On an uneven grid the trapezoidal sum of exp(-jωt) over whole cycles is not zero, and 0.35 V times that residue, about 5e-7, came out as 0.2 µV at the reference frequency.

**Fix.** The function integrates each straight segment between samples exactly, so a steady level over whole cycles gives nothing and a narrow pulse counts in full. The ripple deck also writes Vc less the lock point, so that the six digits that `wrdata` prints resolve the ripple. The same test reads 0.3 µV within 1%, and the ss run of the bench did not move (0.292 µV).
