# Pump sink held off by its replica amplifier's slew

## Seen

After an enable or a code write from 0, the pump's source reached its current within about 2 ns, but the sink stayed off. The pump bench at ss (Vc = 0.35 V, code 0 to 18) found the sink still 99.8% short of its final current 4 ns after the write (99.99% after an enable), and a write from 14 to 22 left it 2.7% short. The review's longer run at ss saw 90% only 53 ns after the write. Up drives the sink, so the closed loop could not answer a leading reference for about 60 ns after the pump code was written.

## Cause

Only the replica amplifier drove ngate, the gate of every sink. Its 2.5 µA tail slewed the 0.5 pF compensation capacitor (0.6 pF at ss) at about 4 mV/ns from ground, where the disable device parks it, to about 0.37 V. A code change moves ngate by tens of mV at the same rate.

## Fix

A diode-connected copy of the sink stack, fed by a full copy of the source stack from pd, now sets ngate. Its current charges the sink gates to their operating point within about 3 ns and follows every code, so the amplifier only trims ngate, by up to ±1.25 µA against the copy's 23 µA at code 18. With ngate at the copy's low impedance, the replica loop's dominant pole moved to mid, where 25 fF replaces the 0.5 pF on ngate. The step from 14 to 22 overshoots by about 1% and settles without ringing.

Over the window from 4 to 6 ns after the write, taken as 0.25 ns slice means, the worst departure from the final current is:

| Corner | settle_error_pct before | after | Command |
|---|---|---|---|
| tt | 100 | 0.088 | `signoff sim build/configs/duffel_clock_pump.toml pump --corner tt` |
| ss | 99.99 | 0.159 | same, `--corner ss` |
| ff | 100 | 0.095 | same, `--corner ff` |

The "before" runs are the same bench on the previous pump in a copy of the tree. All figures are from the schematic.

The static offset with the ten mismatch seeds stays inside the specification's ±10 ps. The pfd_cp bench (`signoff sim build/configs/duffel_clock_pump.toml pfd_cp --corner tt`, and `ss`, `ff`) gives:

| Corner | Offset max (ps) | Offset min (ps) | Gain error, Vc = 0.25 to 0.45 V (%) | Previous pump, CI sign-off run (ps) |
|---|---|---|---|---|
| tt | +5.45 | -2.71 | 5.63 | +3.99 / -2.70 |
| ss | +4.75 | -5.76 | 5.23 | +2.28 / -5.61 |
| ff | +6.66 | -0.35 | 6.92 | +6.61 / -0.56 |

The trim authority is smaller than before, because the amplifier now works against the copy's conductance rather than a bare capacitor. At ss and the ends of the Vc window, where the amplifier's own headroom also runs out, the sink and source differ by -1.3% at code 18 and -3.6% at code 30 (Vc = 0.25 V), and by +2.4% at code 18 and +9.4% at code 30 (Vc = 0.45 V); the previous pump gave -1.2%, -1.9%, -0.2% and -0.5% there. Two other tries settled worse. A 5 µA tail with 50 fF on mid cut the high-Vc mismatch by about a third but left the sink 1.2% short 4 ns after an enable at tt, because the amplifier saturated against the copy while mid rose. Holding mid at vc while disabled left the sink 1.6% high 4 ns after an enable at tt.
