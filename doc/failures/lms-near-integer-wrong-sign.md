# LMS learns the wrong sign near an integer

**Seen.** In the model, at N.F = 16 + 1/1024 and 16 + 1023/1024, LMS drove G to 2 or 3 (or 253, 254) and set CAL_FAIL while LOCKED stayed high, at every corner; the fractional spur read -0.0 to -7.4 dBc at 244 kHz (design review finding 67). At 16.2 and 16.5 the same update converged within 1.2 codes.

**Cause.** The residue of a near-integer fraction is a sawtooth at 244 kHz, and most of its power lies inside the loop bandwidth (6 MHz at tt). There the detector sees the DTC's gain error through the loop's error response 1 - H, which for a type II loop turns through about 180 degrees, so the skew correlates with the residue about its mean with the wrong sign. Runs of the model with LMS off and G fixed 8 codes either side of the measured steps per VCO period, tt parameters of the clean-clone run on 381d845, 16,384-cycle records after 20,000 cycles (a study script not kept in the tree), show it. The mean of sign(skew) times (residue - mean), whose sign must follow the gain error:

| F | G - 8 | G + 8 | Sign |
|---|---|---|---|
| 0.2 | -0.240 | +0.240 | right |
| 0.5 | -0.250 | +0.250 | right |
| 1/64 | -0.072 | +0.167 | right |
| 1/1024 | +0.034 | -0.025 | wrong |
| 1023/1024 | +0.033 | -0.022 | wrong |

The sampler's `early` carried no sign of the error at all at 1/1024 (+0.0104 at both G - 8 and G + 8), since the offset monitor's trim, a code each 64-cycle window, follows the slow skew; what was left was a bias that walked G to a rail. The step at each wrap, which lies above the bandwidth, carries the error at full weight: the skew jumped to -18.0 ps at G + 8 and +12.1 ps at G - 8, and decayed over about 18 cycles.

**Fix.** `rtl/dtc_gain.sv` takes its regressor from the residue's difference across the edge, F, or F - 1 at a wrap, in place of the residue about its running mean, which it no longer keeps. The difference weights each tone of the residue by 1 - cos(2 pi f / fref), and the real part of its product with 1 - H stays positive at every frequency in a second-order approximation of the loop, so near an integer the update learns from the wraps. It learns about 1/16 code a wrap at MU = 4, so the model bench's fraction study learns 150,000 cycles. `signoff sim signoff/duffel_clock.toml model --corner tt --out build/model_tt` on 8207781 (model) gives, against the measured steps per VCO period, G 131 against 131.73 at 1/1024 (-42.9 dBc), 131 against 131.61 at 1/64 (-42.9 dBc), 130 against 130.11 at 0.2 (-42.1 dBc), 130 against 127.74 at 0.5 (-76.5 dBc) and 123 against 123.99 at 1023/1024 (-42.3 dBc), CAL_FAIL low throughout. At 0.5 the codes used are G and G/2, so G = 128 and 129 give the same code difference and the DTC's INL sets the optimum near 129.5: the error there is the DTC's, not the update's.
