# Spur bench: ripple read low at reltol 1e-3

**Seen.** At ss the Vc ripple at lock is a pulse of about -12 to +6 µV during the reset and a slope of under 1 µV a cycle between them, 0.3 µV at the first harmonic. At the charge deck's reltol the ripple deck read it 12% low:

| reltol | Ripple, µV | Time points | CPU minutes |
|---|---|---|---|
| 1e-3 | 0.274 | 4,737 | 0.43 |
| 3e-4 | 0.305 | 7,372 | 0.62 |
| 1e-4 | 0.310 | 10,530 | 0.94 |
| 1e-5 | 0.314 | 21,248 | 1.64 |

A 20 ps step at 1e-3 gave 0.274 µV too. Schematic, hand runs of benches/spur/ripple.sp through `spice.run` with the header and netlist of `signoff sim signoff/duffel_clock.toml spur --corner ss`, skew -0.53 ps, band 0, code 15, Vc 0.348 V, 16 cycles.

**Cause.** The tolerance, not the step, bounds the error. ngspice accepts a solution within reltol of each node's voltage, and 1e-3 of 0.35 V is 350 µV, a thousand times the ripple, so the solver's error in each reset pulse's charge is a visible share of the ripple.

**Fix.** The bench runs the ripple deck at reltol 3e-4, 3% from the 1e-5 figure at 0.6 CPU minutes, which is 0.3 dB of spur.
