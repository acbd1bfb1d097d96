# Model: Vc read as NaN at time zero

**Seen.** The first run of the model stopped at 0 s with "Vc -nan V outside the rails" from the ring model, although the filter had published 0.35 V, a positive time constant and its first revision at that moment.

**Cause.** A variable declared with an initialiser inside an `always` block is static, and its initialiser runs once, at time zero, before the parameter file had been read. The ring model's Vc and time were therefore computed once from zeros (0 / 0 in the exponent) and never again.

**Fix.** You declare every such local as `automatic`, so that it is computed at each event. The filter also ignores kicks and preset until it has taken vmid from the parameter file, since the logic's reset drives preset at time zero.
