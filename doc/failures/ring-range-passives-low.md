# Ring range at ss with the passives low

**Seen.** At ss with every resistor and capacitor at -20% (`make crossings`, on commit c264586, schematic) band 15 reached only 2.524 GHz at Vc = 0.45 V, and range_low missed 2.5 GHz.

**Cause.** Both header currents follow 1/R, so the slow process with low resistors gives the fastest bottom end, a pairing that the corner set never makes.

**Fix.** The bank's most significant bit is 9 Cu rather than 8, with its switches scaled to match, so band 8 steps 2 Cu from band 7 (8.5% at tt). The ring bench (`signoff sim signoff/duffel_clock.toml ring --corner ss --at rscale=0.8 --at cscale=0.8` on commit 367426e) then gives range_low 2.427 GHz there, with band_overlap 22.8% and the largest band step 7.4%. At ss band 0 reaches 4.696 GHz (range_high). The KBAND reset values were measured again at tt, and those of bands 8, 9, 11, 12 and 14 fell by one step.
