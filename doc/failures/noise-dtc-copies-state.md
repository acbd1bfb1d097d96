# Noise: the DTC switching-point sweep failed its operating point at ff

**Symptom.** Once the noise bench carried the sampler cell, it stopped at ff in its DTC switching-point sweep: "dtc_noise.sp: Transient op failed, timestep too small" (noise bench, ff, hand run on ab5cb4b, schematic). tt and ss ran through.

**Cause.** The noise bench takes its DTC copies from the dtc bench's `copies_text`, which since the sweep started from set levels (`uic`) writes the state before the edge as initial levels (`.ic`). The noise decks solve an operating point (a DC sweep, a noise analysis and a transient without `uic`), where those levels are held as constraints, and at ff that point failed.

**Fix.** `copies_text` writes the same levels as node sets when asked, and the noise bench asks for them. Noise bench by hand on the mended tree: jitter 2.596 ps at tt and 3.193 ps at ss, as before.
