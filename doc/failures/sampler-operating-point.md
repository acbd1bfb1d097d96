# Sampler bench: no operating point at ff, code 24

## Seen

At ff (-40 °C, 0.735 V) the sampler bench stopped at code 24 before its first time step: gmin and source stepping failed and the transient operating point ended with "timestep too small" at ref_d. Codes 0, 8, 16 and 31 converged at the same corner.

## Cause

With both inputs low every path node has one static answer, but the solver started from zero volts and the two wide select lines of code 24 (bits 3 and 4) and the latch's cross-coupled pairs gave it several nearby solutions at -40 °C.

## Fix

The decision deck sets `.nodeset` on every path node, the latch outputs and the select lines at their static levels for the run's trim code. The same run then converged at once, and the bench completed at ff (2.49 CPU minutes).
