# Flow: the corner report stopped on a property name

**Seen.** The first bench run routed the logic with no violation and then failed in ORFS's final report: `path end objects do not have a end_clock property`.

**Cause.** `flow/corners.tcl` asked OpenSTA for `end_clock`, which this OpenROAD release calls `endpoint_clock`.

**Fix.** The script reads `endpoint_clock` and its `full_name`. It was checked by hand in OpenROAD on the same run's routed database, SPEF and constraints, which printed every check at both corners. The bench fails, as it must, when the report is missing.
