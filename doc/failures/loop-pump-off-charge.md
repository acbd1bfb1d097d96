# Loop: Vc moves in the pump-off run

## Seen

With the dump node settled, the pump-off run that trims the preset still moved Vc.

- With the pump's code switched from the loop's 17 to 0 at the start of the run, the source
  mirror's gate pd took tens of ns to rise (0.33 to 0.54 V over 30 ns) and the sources kept
  leaking into Vc during each detector pulse: Vc rose 64 µV in 30 ns. This was a hand run of the
  bench's steps at tt on the first settled state.
- From the pump's own operating point at code 0, each detector event moved Vc by -20 µV as dn
  rose and +26 µV as it fell, about +10 µV on C2 or 40 aC net (a hand run at tt with Vc and the
  detector's outputs saved), and Vc stood 66.5, 61.9 and 87.1 µV from the preset by the end of the
  32 ns run at tt, ss and ff (`signoff sim signoff/duffel_clock.toml loop --corner tt`, and `ss`,
  `ff`, on commit 0e6f12d, ff on 3ed5011, schematic). Read as it ran, the ring at tt was -28.2,
  -55.8 and -86.1 ppm from 4.05 GHz in the three 10 ns windows from the first clk_div edge.

## Cause

With no current, the steering switches still turn on and off at every detector event, and their
gate edges reach Vc through their gate-to-drain capacitance and channel charge. In the closed
loop this charge is part of what the pump table measures at each skew.

## Fix

You start the pump-off run from a copy of the settled state in which the pump, its buffer and the
code lines take their operating point at code 0, and the ring, divider and detector keep theirs,
so that the pump-off run times the same edges as the closed-loop run. The bench refers each
window's frequency to the preset through the measured gain and the window's mean Vc, and each
clk_div edge through the phase that Vc's departure added. At tt the ring is then +7.7, +8.2 and
-1.1 ppm from 4.05 GHz at the preset, at ss +3.0, +4.1 and +8.5 and at ff +0.3, -0.1 and +6.0
(same runs). The Vc hold of 5 µV is not met and stays a listed miss; the switches' charge cannot
be held off without a change to the pump.
