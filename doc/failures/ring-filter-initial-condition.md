# Header filter start in decks with a held supply

**Seen.** The power bench at tt (`signoff sim signoff/duffel_clock.toml power --corner tt` on commit 367426e, schematic) found band 0 at only 2.888 GHz at Vc = 0.35 V in the core's oscillator runs, against 4.598 GHz in the ring bench, and locked 4.5 GHz at Vc = 0.1665 V, outside the window, drawing 3.263 mW. A copy of its oscillator deck that recorded the header filter put it at 1.16 V from the first step, so the fixed header was off.

**Cause.** The oscillator and settling decks of the core hold their supply at VDD from time zero and start with uic, and their initial condition put the filter node at its operating point, 0.4619 V. With uic ngspice sets each capacitor's starting voltage from the initial conditions and takes every other node at zero, the held supply too, so the 32 pF capacitor started with 0.4619 V across it and the node sat that far above VDD. The ring's own decks ramp their supply from zero and had been given the operating point less VDD, which is right in both cases.

**Fix.** Every deck that starts with uic gives the filter node its operating point less VDD. The same oscillator deck then ran band 0 at 4.6006 GHz at Vc = 0.35 V, with the filter 0.2 mV from its operating point.
