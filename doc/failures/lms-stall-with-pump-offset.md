# LMS stalls on a pump offset with the trim at mid code

**Seen.** In the model, with a made-up block set at 125 °C whose pump charge crosses zero at +3 ps of skew and whose sampler has +1 ps of offset, the logic held the sampler trim at mid code. At 4.05 GHz `early` stayed low from lock on, CAL_FAIL set after the first 1024 updates, and G stayed at 124 against a true gain of 112.85. The ramp from 40 to 105 °C and back in 2 ms gave 16.2 ps of phase error, and the fractional spur was -34.0 dBc (model, runner scenarios `thermal` and `frac_spur`).

**Cause.** The sampler decided 2 ps away from the loop's lock point. Once the loop settled, every skew fell on the same side of that threshold, so `early` carried no sign of the gain error, and the duty check read the constant `early` as a failed calibration.

**Fix.** The offset monitor steers a trim delay in the sampler's clock path, outside the loop. After lock wait it searches the five trim bits over 64 cycles each, then moves one code a window while LMS runs, so `early` is high half the time. With the trim step added to the same block set (1 ps), the same runs give OFFSET +2 steps, G 113 against 112.85 in the spur run, no CAL_FAIL, 6.3 ps of thermal phase error and a -49.2 dBc spur (model).
