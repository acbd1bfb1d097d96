# Model: detector skews in whole picoseconds

**Seen.** The model's first step response at N.F = 16.2 (synthetic block set, 40 ps reference delay) came out as a staircase of whole picoseconds: -41, -38, -36, -33 ps and so on, with the same quantization in every skew of the record. The DTC table alone puts ref_d on a 0.1 ps grid, and the divider's edges fall anywhere.

**Cause.** Verilator 5.046 casts `$realtime` to a 64-bit integer when it is scaled in the same expression, so `$realtime * 1e-12` dropped everything below the time unit (1 ps). Delays themselves were scheduled on the 1 fs precision, and a `$display` of `$realtime` showed the fractions, which hid the fault.

**Fix.** Every block reads the time through the parameter package's `now()`, which copies `$realtime` into a real variable before scaling it. The same step then gave -40.02, -38.66, -36.39 ps, and tests/test_model.py checks the filter's solution 8 ns after a kick to 1 nV, which a 1 ps grid would miss.
