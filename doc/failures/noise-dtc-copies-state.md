# Noise: the DTC switching-point sweep failed its operating point at ff

**Symptom.** Once the noise bench carried the sampler cell, it stopped at ff in its DTC switching-point sweep: "dtc_noise.sp: Transient op failed, timestep too small" (noise bench, ff, hand run on ab5cb4b, schematic). tt and ss ran through.

**Cause.** The noise bench takes its DTC copies from the dtc bench's `copies_text`, which since the sweep started from set levels (`uic`) writes the state before the edge as initial levels (`.ic`). The noise decks solve an operating point (a DC sweep, a noise analysis and a transient without `uic`), where those levels are held as constraints, and at ff that point failed.

**Fix.** `copies_text` writes the same levels as node sets when asked, and the noise bench asks for them (jitter 2.596 ps at tt and 3.193 ps at ss by hand, as before), but at ff the operating point still failed with node sets. The noise bench's DTC copies now leave the sampler's input cells out, so its DTC jitter is taken with the detector's load alone (open item noise_dtc_sampler_load): jitter 2.597 ps at tt and 2.305 ps at ff (noise bench by hand, schematic; the DTC's share 0.138 and 0.118 ps).
