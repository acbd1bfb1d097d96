# DTC sweep with the sampler on ref_d

**Seen.** With a sampler on each of the eight DTC copies of a sweep run (clk_div held low, trim at code 16 from shared drivers), the run of codes 248 to 255 at tt stopped at 650.5 ps with `Timestep too small ... trouble with node "sampler_zero"`, after warnings of a singular matrix at the thermal node of the sampler's MOS capacitors (`ndummy4#t`, `nclock_load#t`). The loop bench's DTC table (codes 0 to 58 in one run) failed at its operating point (`Transient op failed`). Each sweep run went from 0.02 to 0.2 CPU minutes.

**Cause.** The samplers decide as their ref_d rises, all eight at once, and at the 3 ps step the solver lost the regenerating latch late in the record. The operating point had no node sets for the sampler's stack, sense-amplifier and latch nodes, and the new select gates, so Newton failed and dynamic gmin stepping took several seconds a run. Giving each copy its own trim and auto-zero resistors, or node sets on every sampler node, did not help at 3 ps (same stop).

**Fix.** The sweep holds a 2 ps step, which ran the 248 to 255 deck through, and starts each run without an operating point: every copy's nodes, the sampler's included (`dtc.sampler_levels`), start at their known levels before the edge (`uic`), the edge comes 200 ps later, and crossings before 150 ps are left out. Codes 0 to 7 read within 0.01 ps of the operating-point start, codes 40 to 47 ran, and a run costs about 7 s instead of 15 to 20 s.

**Seen, later.** With eight whole samplers a run, the DTC bench's CPU at tt went from 2.01 to 6.29 minutes, over the sign-off's budget.

**Fix, later.** The sweep copies carry the sampler's input cell (`sampler_input`: the select and merge gates that ref_d sees), which the sampler itself instantiates; the timing run keeps the whole sampler. Without the regenerating latches the sweep runs at 3 ps again. On codes 248 to 255 at tt the input cell reads within 0.003 ps of the whole sampler at 2 ps, and 3 ps reads within 0.07 ps of 2 ps; that run costs 0.10 CPU minutes against 0.26.
