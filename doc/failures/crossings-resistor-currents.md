# Currents set by resistors at the crossings

**Seen.** At the crossings of the ranges (`make crossings`, schematic) the pump bench gave pump_current 38.8% at ss and -40 °C, 65.5% at ff, 125 °C and 0.665 V, and 41.3% at ff with every resistor and capacitor at +20%, against 15%, and pump_settling 11.0% at the first and third of these against 1%. The detector and pump bench gave static_offset_max 12.73 ps at ff with the passives at +20%. At ss with the passives at -20% the ring's slowest band stopped at 2.524 GHz, and the pump bench stopped because its preset switches held Vc at 0.444 V at code 30. Every other block row held, and the loop's gain mode gave 4.19 to 8.77 MHz with at least 57.2° of margin at every crossing.

**Cause.** The pump reference is the beta multiplier's current, the thermal voltage over a resistor, with a small falling share that trims it at each corner's own temperature (`doc/failures/pump-reference-temperature.md`). Away from that temperature, or with the resistor spread turned against the process, it runs from 5.9 to 15.7 µA against 10 µA. Where it is lowest the replica amplifier's tail is weakest, so the sink settles slower, and the pump's fixed charges (switch injection, skew) weigh more against its current, so the offset grows. The ring's fixed and tuned header currents are also set by resistors, so its range moves with 1/R.

**Fix.** None kept. A 9 Cu MSB in the ring's band bank in place of 8 Cu took band 15 to 2.428 GHz at ss with the passives at -20% (`signoff sim signoff/duffel_clock.toml ring --corner ss --at rscale=0.8 --at cscale=0.8`), but moved band 0 down 1.4% (range_high 4.716 GHz at ss) and was not kept without a model and loop run at every corner. A pump current that holds ±15% over the whole temperature range and the resistor spread needs a reference that does not follow R, or a trim. Each case is listed in `signoff/pending`.
