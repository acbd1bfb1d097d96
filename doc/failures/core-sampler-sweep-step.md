# DTC sweep with the sampler on ref_d

**Seen.** With a sampler on each of the eight DTC copies of a sweep run (clk_div held low, trim at code 16 from shared drivers), the run of codes 248 to 255 at tt stopped at 650.5 ps with `Timestep too small ... trouble with node "sampler_zero"`, after warnings of a singular matrix at the thermal node of the sampler's MOS capacitors (`ndummy4#t`, `nclock_load#t`). The loop bench's DTC table (codes 0 to 58 in one run) failed at its operating point (`Transient op failed`). Each sweep run went from 0.02 to 0.2 CPU minutes.

**Cause.** The samplers decide as their ref_d rises, all eight at once, and at the 3 ps step the solver lost the regenerating latch late in the record. The operating point had no node sets for the sampler's stack, sense-amplifier and latch nodes, and the new select gates, so Newton failed and dynamic gmin stepping took several seconds a run. Giving each copy its own trim and auto-zero resistors, or node sets on every sampler node, did not help at 3 ps (same stop).

**Fix.** Node sets for every sampler node from its known state before the edge (`dtc.sampler_levels`), and the sweep held to a 2 ps step, which ran the same deck through. The operating point still steps gmin for about 5 s a run, because the sampler's MOS capacitors (drain, source and bulk on one net) leave singular thermal nodes at the first iteration.
