# Loop bandwidth at the fast corner

**Seen.** The first model_gain runs (`signoff sim ... model_gain --corner ff`, the ring and pump measured on the schematic, the loop from model/loop.py) gave a largest closed-loop bandwidth of 13.2 MHz at ff, against the specification's 12 MHz. It came at 4.425 GHz on band 3, where the pump law gave code 19 and the ring's measured gain at the locked Vc was 17.1 GHz/V. The same runs gave 4.8 to 10.1 MHz at tt and 3.5 to 7.8 MHz at ss, with at least 55.6° of phase margin at every corner.

**Cause.** The pump law divides by KBAND[band], and every KBAND register then reset to 28 (7 GHz/V). The first ring's gain ran from 5 to 17 GHz/V over the bands, Vc and corners, so the code stayed near 18 while the loop gain at ff was about twice the design's.

**Fix.** The ring's tuning was flattened (gain spread 8% over the window at tt) and each KBAND register now resets to its band's typical gain (35 for band 0 down to 19 for band 15). The same bench then gave 6.4 to 7.3 MHz and 58.6° at tt, 6.3 to 7.2 MHz and 56.6° at ss, and 6.0 to 6.8 MHz and 56.5° at ff.
