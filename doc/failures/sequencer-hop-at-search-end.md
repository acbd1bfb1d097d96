# Sequencer: a hop at the end of a band search closed the loop on the old result

**Seen.** The design review (section "Review of the margins work", finding 33) locked at 16.2, hopped to 10.0 and wrote a second hop to 12.0 k cycles later, with the synthetic block set in the model. For k = 450 and 451 preset fell 8 to 12 ns after the second hop, the new search changed the band six times with the loop closed, and the loop locked on band 11 at Vc = 0.247 V, outside the window; every other k locked band 9 at 0.351 V. The logic bench's case `hop_at_search_end`, which sweeps k over 447 to 454, shows the same on the logic of commit 3152e49 (`signoff sim signoff/duffel_clock.toml logic` in a copy of commit 643ad2a with that commit's `band_search.sv` and `sequencer.sv`, model): failures = 2, at k = 450 and 451 six band changes with preset low and band 11 at 0.247 V.

**Cause.** band_search handled start without clearing done, and the sequencer took search_done in the cycle in which it issued search_start. A done raised by the first search as the hop arrived was taken as the result of the second. A done left by a search that EN = 0 cut could land the same way at the next start.

**Fix.** band_search clears done on start, and the sequencer takes search_done only while search_start is low, so a result comes only from the search it started last. The same bench on commit 643ad2a gives failures = 0: band 9 at 0.351 V for every k from 447 to 454, no band change with preset low, and the hop of finding 2 still settles in 2.608 µs (model, synthetic set).
