# Pump DAC current following pd

**Seen.** With the source stacks widened to take back their headroom, the pump's current against its own reference (ratio_error_pct) rose to +8.3% at code 6 and Vc = 0.25 V at ss and +5.1% at ff, while code 30 stayed within 2% (operating-point runs of the pump bench's current deck on an uncommitted copy, schematic). On the four-high stacks the same spread ran from +4.6% at code 6 to -2.2% at code 30 at ss.

**Cause.** Every DAC bit's 40 nm mirror device had its drain on pd, the diode of the source stack, which sits 0.12 V higher at code 6 than at code 30, while the reference diode's drain sits at its own gate voltage. The DAC's unit current therefore fell with the code, and a wider source, which lifts pd, moved it further from the reference.

**Fix.** The reference diode and each bit now carry an slvt cascode of the same density with its gate on iref. Each mirror device sits at the reference's drain voltage whatever pd does, and the code no longer reaches the unit current. On 4701f51 (`make sim BENCH=pump CORNER=ff`, schematic) pump_reference_ratio is 0.31% at ff and 0.52% at tt.
