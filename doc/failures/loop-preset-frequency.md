# Loop: the preset left a frequency step on top of the phase step

## Seen

The transistor loop at tt fell from its 40 ps step slowly and without the undershoot that its
measured gains give: 39.9, 39.0, 37.9, 36.3, 35.2 ps over the first five cycles, where the loop's
linear response from the same Kvco, Icp and filter falls 40.0, 38.6, 36.3, 33.4, 30.2 ps. The
model's step response, from the same blocks, missed it by 26% of the step (schematic against
model, `make sim BENCH=loop CORNER=tt` before the trim). Counting the phase
that Vc should have added in each cycle gave twice the change seen.

## Cause

The bench preset Vc to the lock point of the oscillator runs, which hold Vc from a source and
run the ring with its bias cell alone for 3.5 ns. In the whole deck at 4 ps steps the ring ran
553 ppm slow at that Vc at tt, 420 ppm at ss and 206 ppm at ff. The loop started with a
frequency error of about 2 ps a reference cycle, and its response was the sum of the phase step
and the pull-in from that error, which also kept the lock window's drift up at ff.

## Fix

You trim the preset in the whole deck itself: the run with the pump off that aligns the reference
also gives the free-running frequency, the bench moves Vc and the filter's zero node by the
frequency error over Kvco, and repeats the run, at most twice, until the ring is within 20 ppm
of 4.05 GHz. At tt that took two trims (-553, +31, +7 ppm), at ss one (-420, -13 ppm) and at ff one (-206,
-6 ppm), in the clean-clone run on commit dff3756 (schematic).
