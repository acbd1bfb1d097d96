# Loop: the settling run at ss refused with the sampler in the core

**Symptom.** With the sampler in the analog core, the loop bench at ss stopped in its settling run: "the dump node stands -3.05 mV from Vc at the settled instant 2.492 ns, more than 2 mV" (loop bench, ss, commit d37708d, schematic). At tt the instant was 2.466 ns and the dump node -1.24 mV.

**Cause.** The settling run starts from its preset with `uic`, and the sampler's inner nets started at ground. Their NAND2 gates on clk_div pulled it up for 0.3 ns at the start (a clk_div rise at 0.034 ns), the detector fired dn and reset on it, and the last idle instant before a clk_div edge fell at 2.49 ns, while the dump buffer was still recovering from its own start (-3.5 mV there, decaying with about 1 ns). Without the sampler, the first reset came after the clk_div edge at 4 ns and the instant fell at 6.44 ns, where the dump node stood +0.68 mV off. The sampler's input cell alone gave the same glitch. Hand runs of the settling deck of that run's folder, with the core copied three ways.

**Fix.** The preset starts the input cell's inner nets at their levels with ref_d, clk_div and zero low (`SAMPLER_INPUT_LEVELS` in `benches/core.py`). With those, the detector did not fire at the start and the first reset came at 4.07 ns, as without the sampler (same hand run, whole sampler).
