# Loop: the start's windows referred through a gain 18% high

## Seen

After the ring's references and header filter changed, the clean-clone run on commit 5de9b1c
failed loop_start_frequency at tt: the ring stood -24.1, -23.0 and -7.6 ppm from 4.05 GHz at the
preset in the three 10 ns windows (-72.9, -112.5 and -124.4 ppm as run, Vc up to 67.7 µV from the
preset), against 20 ppm. The trim had stopped at -19.5 ppm, inside its own 20 ppm.

## Cause

The bench referred each window to the preset through the gain of the lock search's last secant,
whose two oscillator runs lay about 0.1 mV apart: -9.29 GHz/V at tt. Hand runs of the whole
deck at tt with Vc held from a source (on the state of that run) gave the ring's own gain: a
50 µV step of Vc moved it by about 2.0 ppm/µV, -8.1 GHz/V, and a 60 µV ramp over 32 ns by 1.7
to 2.1 ppm/µV, while the search's runs 9 mV apart give -7.9 GHz/V. With Vc held at the preset the
ring stayed within -39.2 to -44.9 ppm in six 10 ns windows, so the ring itself had no drift to
show; the spread came from referring up to 117 ppm through a gain 15 to 18% high. The header
filter does not drift within the run: its node stood 0.17 mV below vbias_ring in the snapshot
and moved by less than 10 µV over 60 ns.

## Fix

The bench takes the referral gain from a straight line fitted to every oscillator run within
25 mV of the lock point (`local_gain`, at least 5 mV of Vc), -7.88 GHz/V at tt, and trims the
preset to within 10 ppm, half the row, in up to three long runs.
In the clean-clone run on commit 5387e61 the ring stood +7.6, -1.4 and -0.5 ppm from 4.05 GHz at
the preset at tt, +3.1, +4.2 and +5.9 at ss and +10.7, +5.7 and +7.0 at ff (loop_start_frequency
7.62, 5.95 and 10.65 ppm); ff took a third trim run, and the loop bench 30.8 CPU minutes there.
