# Flow: synthesis held by the stock adder map

**Seen.** The first run of `flow/run.sh` stayed in the ABC pass of ORFS's synthesis for over 4 minutes before it was stopped. `yosys` with `synth -flatten -extra-map lcu_kogge_stone.v` on the same sources was still in ABC when a 200 s time-out ended it, while plain `synth` took 3.9 s and `synth -booth` 4.0 s.

**Cause.** With SYNTH_OPERATIONS_ARGS unset, ORFS maps every carry chain through its Kogge-Stone look-ahead map. The logic's wide arithmetic (the 28-bit by 21-bit product of the gain rescale, the 49-bit serial divider and the DTC code product) then gives ABC a network that it does not finish within the flow's CPU budget.

**Fix.** `flow/config.mk` sets SYNTH_OPERATIONS_ARGS to `-booth`, which replaces the stock map and maps the products with Booth multipliers. Synthesis then takes about 4 s.
