# Sampler: the nominal offset drifts 2.7 ps over the crossings

## Seen

After the auto-zero select (3978634) the nominal offset at code 16 read +0.96 ps at ss, 0.665 V, -40 °C and -1.99 ps at ff, 0.665 V, 125 °C, and the ten seeds lay 0.7 to 1.1 ps below the nominal on average (-0.11 and -2.69 ps), with a standard deviation of 0.9 to 1.0 ps. Seed 8 read -4.13 ps at ff, 125 °C. Probe: the bench's own searches on the schematic (`build/probe.py`, not part of the product).

## Cause

The clock decides when it passes the tail's threshold and the data when data and data_n cross, so the offset follows the threshold over process and temperature. Sharper last stages did not help: with both last stages doubled the nominal read +2.22 and -2.24 ps at the two crossings, with the clock's alone doubled -0.21 and -4.26 ps, with the data's alone doubled +3.23 and +0.04 ps. The halved data stage of 1c1a28e gave the least drift.

## Fix

Keep the last stages and shorten the data path's fixed bit 4 from 96 to 88 fins, which moves the whole spread up by about 1.3 to 1.6 ps: the probe read seeds from -0.35 to +2.64 ps at ss, -40 °C and from -2.37 to +0.63 ps at ff, 125 °C, 0.665 V. The drift itself remains, so the nominal offset at ss, -40 °C is +2.2 ps, outside the aim of ±1 ps. Removing it needs a flop whose two inputs are sensed alike.
