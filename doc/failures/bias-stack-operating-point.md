# Bias operating point with eight-high stacks

**Seen.** A bias cell whose mirror and copies were stacks of eight 40 nm PMOS devices (64 fins each) gave no operating point (`Transient op failed, timestep too small`, gmin and source stepping failed) at -40 °C in 3 of 36 standalone runs over tt, ss and ff, 0.665 and 0.735 V and R × 0.8 and 1.2 (schematic). A temperature sweep starting at -40 °C failed the same way. With the ring header's copy as one device, 12-high stacks still failed at ss, -40 °C, 0.735 V, R × 0.8.

**Cause.** The internal nodes of long stacks in weak or moderate inversion carry nanoamperes at -40 °C, and Newton from zero does not find them. A transient from power-up settled at once, so the circuit has one operating point.

**Fix.** Long single devices (l = 320 nm for the PMOS mirror and copies, 80 nm for the unit diode) with the same fin area instead of stacks, and two-high stacks only for the two copies into iref. The cell now converges in all 36 runs. The bias bench sweeps temperature down from 125 °C, where the first point converges for every cut tried.
