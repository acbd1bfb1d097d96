# Ring drift and gain spread with a PTAT header reference

**Seen.** The fixed header mirrors the bias cell's PTAT reference (vbias_ring). With the ring bench deck run by hand at tt process and 0.700 V, band 4 at Vc = 0.35 V ran at 4.084 GHz at 40 °C and 4.491 GHz at 105 °C. That is 0.15%/°C, against the 0.04%/°C that the architecture's thermal budget allows. Over each corner's window the slope runs from about 0.9 to 4 times f per volt (lowest at ss, highest at ff near Vc = 0.25 V), against ±30% about 1.75 times f per volt. The ring bench rows (range and overlap) are met at every corner.

**Cause.** Both header parts speed the ring up when hot. The tuned PMOS works near threshold across the window, so its current rises with temperature, and the PTAT reference raises the fixed part as well. At ff and -40 °C the tuned part is steep near Vc = 0.25 V and almost off near 0.45 V, which sets the gain spread.

**Attempted fix, not kept.** The fixed header gate was held at 0.18 VDD by a gated divider in the bias cell (66 kOhm over 13.7 kOhm and an NMOS switch), with the tuned header widened to 2400 fins, the base load raised to 4400 fins and Cu to 1400 fins. With an ideal 0.18 VDD gate, band 4 at Vc = 0.35 V drifted from 3.486 to 3.610 GHz between 40 and 105 °C (0.055%/°C), and every corner's span fell between 25% and 41%. The ring bench then met range at every corner (f_low 1.82, 1.49 and 2.26 GHz, f_high 6.97, 5.33 and 9.50 GHz at tt, ss and ff) but missed band_overlap at ff with 7.2%: band 0 spans only 30% there while the step from band 0 to band 1 is 22%. A divider reference remains the way to meet the drift budget, and it needs a smaller first band step (a larger base load with a finer bank) or a wider span at ff before it can replace the PTAT mirror.

**Fix.** The header now works as a current source, since a ring of slvt stages at a fixed header current drifts only 0.04 to 0.09 %/C. The fixed part mirrors a current set by the gate voltage of a weak-inversion device across a resistor in the bias cell, which falls about 0.2 %/C and cancels that rise. The tuned part takes Vc through a 32-fin follower and a 16-fin rvt transconductor over 1.25 kOhm, whose current falls 2.7 times over the window in a straight line, so the gain stays flat. The drift runs of the ring bench (`python3 benches/ring.py --drift` under `signoff sim`, schematic, every band at 40 and 105 C at the corner's process and supply) give at most 0.026 %/C at tt, 0.043 %/C at ss and 0.032 %/C at ff, and a gain spread of at most 9.4% at tt, 9.4% at ss and 9.1% at ff. The ring rows hold at every corner: range_low 2.03, 1.96 and 2.14 GHz and range_high 5.66, 4.86 and 6.62 GHz at tt, ss and ff, band_overlap at least 30.7%, and a step from band 0 of 6.3, 5.7 and 7.6%. The design and its failed versions are in the note on the ring header reference and base load.
