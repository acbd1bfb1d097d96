# LMS settles under the steps per VCO period near an integer

**Seen.** On commit 5ec56b7 the model bench's fraction study gave lms_error 2.11 codes at ss (G 118 against 120.11 steps per VCO period at 16 + 1023/1024) and 1.80 at tt (G 122 against 123.80 at the same fraction, -40.16 dBc), model bench at tt and ss. At ff, the runner on that run's parameters with the same logic gave G 124 against 126.28 at 16 + 1/1024 (-36.55 dBc) and 117 against 118.86 at 1023/1024 (-38.11 dBc), both rows missed (model). A longer learning run did not help: at ss, 1023/1024, G read 117 or 118 at every 10,000 cycles from 10,000 to 500,000 (runner, model). With G fixed in the same case, 117, 118, 119 and 121 gave -36.68, -43.42, -45.37 and -33.64 dBc, so G settled a code under the best spur as well as two codes under the row's steps per VCO period.

**Cause.** The update had converged to the wrong point, not run out of time. Near an integer LMS learns from the wraps, where the code jumps between 0 and G, so it sets the delay of codes 0 to G to one VCO period: the mean step of those codes. The DTC's step falls along the chain, from 2.03 ps a code over codes 0 to 8 to 1.87 ps over 247 to 255 (tt table at 40 °C; 2.04 to 1.89 ps at ss, 125 °C, model parameters of the runs above), so codes 0 to G step faster than the mean over the span that the row reads, and G settles 1.5 to 2.3 codes low. The steep low codes also bend the residual that sets the spur.

**Fix.** `rtl/modulator.sv` adds a centre to every code: half the codes that G leaves spare, less G times the residue pattern's mean lateness past one half (2^(b-17) for the word's lowest set bit b, so a quarter of G at F = 0.5), at least 0. The mean code of each pattern then sits mid-chain, where the step of the codes in use is nearest the span's mean. The loop bench's copy of the code follows, and places its first reference edge by the centre too. The model bench on 8f4fcd9 gives lms_error 0.59, 0.96 and 1.54 codes and frac_spur_worst -42.28, -40.53 and -42.65 dBc at tt, ss and ff (model), with CAL_FAIL low at every fraction.
