# Spur bench: residual charge at the detector's offset

**Seen.** Run at the skew that the detector and pump bench's charge deck gives for zero net charge, the free filter still drifts. At ss (`signoff sim signoff/duffel_clock.toml spur --corner ss`, schematic) Vc fell by 0.094 µV a cycle once settled, -7.2 aC a cycle or -0.37 ps of pump current (a 40-cycle hand run of the ripple deck). tt and ff showed about the same charge, so it is not leakage, which is largest at ss, 125 °C. The first harmonic hardly depends on the cycle count (0.292 µV over the last 8 of 16 or of 40 cycles) but does depend on the skew: 0.46 ps further, 0.27 µV became 0.89 µV (hand runs at reltol 1e-3), as a pulse of 8.9 aC into the filter's 133 Ω at 250 MHz predicts.

**Cause.** A loop in lock nulls the net charge of its own circuit, and the two decks differ: the charge deck holds Vc through the closed preset switches and measures two cycles after a warm-up edge, while the ripple deck has a free filter behind open switches to the bias cell's vmid and runs sixteen cycles. Which difference carries the charge was not separated. A second offset step at the gain sweep's tolerance moved the offset by only 0.03 ps, so the search's accuracy is not the cause.

**Fix.** None in the ripple yet. The bench follows the method: it removes the drift as a straight line, and it reports the residual charge and the most that nulling it could add, 2 q fref |Z(fref)| (0.58 µV at ss, estimated from the drift over the last 8 of 16 cycles, which reads the settled drift about 1.2 times too large). Even with that added the spur stays below -98 dBc at ss against -35 dBc. A bench that has to resolve ripple at this level would run a second transient at the corrected skew and interpolate to zero drift, about 0.6 CPU minutes more.
