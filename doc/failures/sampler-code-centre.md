# Sampler: code 16 off centre over temperature

## Seen

The sampler bench gave offset_max 4.155 ps at ss, -40 °C and offset_min -3.504 ps at ff, 125 °C, 0.665 V (limit ±3 ps). A probe of the nominal netlist at code 16 (the bench's own offset search on the schematic, 0.63 ps resolution) read +1.55 ps at ss, -40 °C and -2.83 ps at ff, 125 °C, 0.665 V; -0.94, -0.31 and -2.19 ps at tt, ss and ff. The last clock stage drove 14 fins, the last data stage 32.

## Cause

Two delays that the paths did not share. The data stage carried the complement stage and the pair's gate, which the clock stage lacked. The clock decides once it passes the tail's threshold, early on its edge, while data and data_n must cross near mid-supply, and that turn-on moves with threshold, temperature and process.

Loading the clock alone with a copy of the complement stage took the spread over temperature away but left +4.07 ps at ss and +0.94 ps at ff. Slowing the data input as well, by gate load on it or on an earlier stage, or by a weaker last stage, brought a spread over temperature back. With 24 nmos and 18 pmos load fins on data the probe read +1.55 and -1.57 ps at the crossings, but the bench at ss gave offset_max 4.141 ps.

## Fix

The clock stage drives a copy of the complement stage and of the pair's gate, the data input carries gate loads for the tail and precharge gates, and the last data stage is halved. The probe reads -0.31, -0.31 and -0.94 ps at tt, ss and ff, +0.92 ps at ss, -40 °C and -2.20 ps at ff, 125 °C, 0.665 V. This centres the nominal netlist better but does not meet the rows at the crossings: the bench still gives 4.127 ps at ss, -40 °C and -3.441 ps at ff, 125 °C, 0.665 V, because seed 8 lies 3.2 ps above the nominal offset there. The seeds' spread, not the centre, sets these misses: the path devices need sizing for mismatch next.
