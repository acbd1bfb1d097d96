# LMS duty check without the offset trim

**Seen.** In the logic's sequence testbench (behavioural ring and sampler, no noise), with the sampler threshold held at the mean skew, the LMS learnt G = 112 against a true 112 at N.F = 16.5, and the first window of 1024 updates then held 1020 highs of `early`. CAL_FAIL set and G fell back to its last good value, 111. At N.F = 16.2 the same bench kept 400 to 551 highs a window and passed.

**Cause.** At F = 0.5 the residues alternate between two values, and once G is right both edges leave the same skew. Without noise, `early` then stays high on every edge, so the duty check reads a converged gain as a failure.

**Fix.** The sampler must sit on the lock point, which the offset monitor does by steering the trim until `early` is high half the time. The testbench now moves its sampler threshold the same way, and the check passes at F = 0.2 and 0.5. The logic's offset monitor now steers the sampler trim in the same way, and keeps following while LMS runs, so the model's sampler is centred too.
