# Clock gate bench period after a shorter stop

**Seen.** With the ring's footer gate on its own driver, the clock gate bench at ff (`signoff sim signoff/duffel_clock.toml clock_gate --corner ff` with the ring of commit 02ce012, schematic) stopped with `toggle phases leave gaps of 0.094 and 0.093 of a period`, against a limit of 1.5 sixteenths (0.09375). The ring before that change gave 1.44 and 1.40 sixteenths at ff in the same bench, which left little margin.

**Cause.** The bench took the period from a run that raised en 1 ns after the supply, and placed the gate's closes and opens in a run that raised it after 5 ns. While the ring is stopped the header filter's bypass is open and the filter drifts toward the disabled bias cell's output. The gate run's ring ran 184.98 ps at ff against 184.73 ps in the period run, 0.13% slow, and the same gate run with en raised at 1 ns ran 184.71 ps. Over the 17 toggles that moved the phases by about a tenth of a period.

**Fix.** The period run raises en after the same 5 ns stop as the gate run. The gaps then are 1.06 and 1.03 sixteenths at tt, 1.02 and 1.01 at ss and 1.05 and 1.06 at ff (commit 108acf3).
