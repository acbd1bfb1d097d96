# Ring header reference and base load

The ring's header was rebuilt as a fixed part mirrored from a falling bias current and a tuned part driven from Vc through a level shift and a degenerated transconductor. Four versions failed before the one kept. Each figure below comes from a standalone schematic deck of ring_vco, bias and output_buffer with Vc held by an ideal source, at the corner's process and supply and the temperature named.

## Tuned part with too much standing current

**Seen.** With an 8-fin slvt follower, an 8-fin slvt transconductor over 10 kOhm and the bias cell's sense device at 2.5 uA a fin, band 0 at tt ran 8.22 GHz at Vc = 0.25 V and 7.07 GHz at 0.45 V (40 C), a span of 16%. It drifted +0.09 to +0.135 %/C from 40 to 105 C, and its gain spread was 21%.

**Cause.** The slvt transconductor kept a large current at the top of the window, so its current fell only 1.43 times over the window. Both header currents were nearly flat with temperature (+0.02 to +0.04 %/C), while a ring of slvt stages at a fixed header current runs 0.04 to 0.09 %/C faster hot.

**Fix.** The transconductor is a 4-fin rvt device over 5 kOhm, whose current falls 2.7 times over the window, and the follower has 32 fins. The sense device has 64 fins, so the fixed current falls 0.2 %/C.

## Base load that follows the threshold

**Seen.** With slvt stages, the old base load (2600 fins) and the old unit capacitor (850 fins), band 0 stepped 17% to band 1 at tt. With the unit halved to 425 fins and 3200 fins of base load the step was 7.6% at tt (25 C) but 9.6% at ff (-40 C), 7.58 against 6.92 GHz at Vc = 0.25 V.

**Cause.** The base load's gate sat on the ring node. Over the reduced swing (rail 0.30 to 0.37 V) it was only partly inverted, so its capacitance followed the threshold and was least at ff and cold, while the bank's capacitors, with their gates at vdd, stayed inverted.

**Fix.** The base load's gate is tied to vdd like the bank's (1650 fins). The band 0 step is now 5.5% at ss, 6.2% at tt and 7.4% at ff.

## Range low at ff

**Seen.** With 1280 and 1400-fin header parts, band 15 at ff reached only 2.66 GHz at Vc = 0.45 V (40 C), above the specification's 2.5 GHz.

**Cause.** The header currents were sized for the old ring's speed. The slvt stages run at a lower rail and so faster at the same current.

**Fix.** The header parts were cut, and after the base load change set to 990 and 1310 fins, which puts band 15 at ff and -40 C at 2.14 GHz and band 0 at ss and 125 C at 4.87 GHz.

## Tuned header slower than the bench's settling

**Seen.** With the tuned reference at about 19 uA (5 kOhm, a 16-fin diode driving the 1310-fin header gate), the ring bench at ss (`signoff sim ... ring --corner ss`) gave a gain spread of 28.2%, while the same cells with Vc held still gave 1%. Band 0 read 4.253 GHz at Vc = 0.35 V against 4.201 GHz held still, and 3.584 against 3.507 GHz at 0.45 V.

**Cause.** The header gate settled more slowly than the bench's 0.3 ns between a Vc step and its window, so each window still carried part of the previous step.

**Fix.** The tuned reference runs at four times the current (1.25 kOhm, 16-fin transconductor and mirror, 64-fin diode) at the same densities, so the header gate settles four times faster and the currents and their temperature law are unchanged. The same bench then gave a gain spread of 9.7% and band 0 read 4.211 and 3.522 GHz.
