# Bias start-up left on when cold

**Seen.** A first cut of the low-mismatch bias cell, its unit diode in weak inversion (nfin=128 in two stacked 40 nm devices), held its start-up on at its operating point: the bias bench's sensitivity runs gave Nstart and Nsense_na 2.6% and 7.6% of iref's spread at tt, and iref followed R only as 1/R^0.6. With a weak PMOS pull-up against a copy of the diode, the start node still sat at 0.43 to 0.55 V at -40 °C (standalone operating points of the cell with the bench's loads, tt with R × 1.2 at 0.665 V and ff at 0.735 V, schematic).

**Cause.** The old start-up sensed the level of vbn with an inverter whose trip sat low. The weak-inversion diode puts vbn near 0.26 V at 25 °C and lower when hot, below the trip. The next cut's pull-up was sized against the diode copy's current at 25 °C, and at -40 °C the copy carried less than the pull-up.

**Fix.** Sense the core by its current: a 0.8 µA PMOS copy from vbp against a 0.3 µA NMOS copy from vbn sets a sense node, and start = en and not sense drives Nstart. Both copies are off while the core is off, and the PMOS copy wins by about four to one at every corner and temperature once it runs. In the bias bench on 9544dca the start node sits within 10 mV of ground at tt, ss and ff, and no start-up device reaches the spread.
