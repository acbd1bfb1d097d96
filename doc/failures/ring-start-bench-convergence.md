# Ring start-up bench convergence

**Seen.** The first cut of the ring_start bench (`signoff sim signoff/duffel_clock.toml ring_start --corner ff`, schematic) stopped in its bias-wait run with "Transient op failed, timestep too small". It found its starting point from an operating point with en low and the ring held by ring_p. Standalone copies of the same run, started from that operating point, had also stopped at ff and at ss at -40 °C with "Timestep too small ... trouble with node en" 3 to 44 ps after en rose, at every maximum step from 0.1 to 2 ns; a 10 ps step passed, at 4.5 CPU minutes.

**Cause.** The stopped ring has no operating point that Newton finds at ff (see the ring's operating point note). At the en edge the default charge tolerance let the bias cell's start-up step past its fast events, even with the ring taken out of the deck.

**Fix.** The bias-wait run ramps the supply from zero and starts with uic, as the ring's tuning sweep does, so the filter capacitor starts at the supply as after any long stop, and it sets chgtol to 1e-16. The bench then runs at every corner and crossing in about 0.13 CPU minutes.
