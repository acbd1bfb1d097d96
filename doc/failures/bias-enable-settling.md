# Bias settling after en with large devices

**Seen.** A bias cell sized for σ(iref) of 2.3% at tt (mirror, copies and falling-share mirror 64 fins at l = 640 nm, core at 10 µA) took 14.1 ns after en to bring iref within 1% of its final value at tt (a transient of the cell with the bias bench's loads, en through 1 kΩ, schematic), against 0.4 ns for the old cell. The pump bench's enable step judges the pump current 4 ns after en, with the bias cell enabled by the same edge, so pump_settling would have missed.

**Cause.** The matched devices put about 0.5 pF on vbp and 0.2 pF on the falling share's mirror gate, driven by diodes at 10 µA and 3.6 µA. For a given spread a mirror's time constant falls only with its current.

**Fix.** The core runs at 40 µA and its outputs are 1:4 copies; the falling share runs at 14.5 µA in its diode and reaches iref through a 1:4 copy; the mirror and copies use l = 320 nm, sized for σ(iref) near 2% rather than far under it; and the start-up pulls vbp and vbn within 0.5 ns. iref is then within 1% (0.25 ns means) 2.25 ns after en at tt, 2.50 ns at ss, 1.75 ns at ff, 3.25 ns at ss with R × 0.8 at -40 °C and 1.75 ns at ff with R × 1.2 at 125 °C and 0.665 V (same deck). The pump bench on 4d38839 gave settle_error_pct 0.41% at tt. Its branches carry about 190 µA by design against about 120 µA before (an estimate from the branch currents, not measured).
