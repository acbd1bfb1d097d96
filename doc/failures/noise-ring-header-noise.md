# Jitter: the ring's header bias and tuning mirror

## Seen

The noise bench at ss (`signoff sim signoff/duffel_clock.toml noise --corner ss --out build/signoff/noise.ss`, band 1, Vc = 0.3278 V, 4.05 GHz, loop bandwidth 6.63 MHz) estimates 10.32 ps rms from 10 kHz to 100 MHz against the specification's 5 ps and the plan's 2.0 ps. The ring gives 10.22 ps of it against the plan's 1.0 ps; R1 gives 1.37 ps, the pump 0.21 ps, the DTC 0.20 ps and its quantization 0.15 ps, each within the plan. The free-running ring reaches -72 dBc/Hz at 1 MHz. All figures are estimates from the schematic.

| Ring sources alone | Jitter (ps) |
|---|---|
| bias cell, through vbias_ring and the fixed header | 8.14 |
| tuning path: shift follower, transconductor and the tune mirror | 6.08 |
| stages, header channels and the rest | 1.12 |

The largest devices are the bias cell's ring reference diode (nring_diode, 24% of the ring's jitter^2) and its resistor (rring, 18%), then tune_p, tune_n and tune_copy, about 3 ps each. 97% of the ring's part is white noise. Its flicker lies below the loop bandwidth, where the loop removes it.

## Cause

The ring is starved: its frequency follows the header current, 1.6e12 Hz/A at this point. The fixed header copies the 18 µA reference diode 62:1 and the tuned header copies the tune branch about 20:1. A copy keeps its source's relative noise, and a small reference has a large one: the diode alone puts about 1e-10 A/sqrt(Hz) of white noise on the 1.1 mA header. The loop removes this only below its bandwidth.

## Fix

The data of the same run gave:

| Change | Ring (ps) | Total (ps) |
|---|---|---|
| none | 10.22 | 10.32 |
| low-pass of 100 kHz on vbias_ring at the fixed header's gate | 6.19 | 6.35 |
| and the tuning path's noise power a quarter | 3.26 | 3.55 |
| and a sixteenth | 1.93 | 2.40 |

The ring now filters the fixed header's gate with 200 kΩ and 32 pF. The capacitor is ideal and sits on the ring's supply, because a MOS capacitor's gate leakage through the resistor would move the header current. A bypass across the resistor, closed while preset and en are both high, charges the filter within the bias wait, and the bias cell's ring reference runs at four times its current (68 µA at tt) to do so. The tuning branch runs at eight times its current with the header mirror at 2.6:1 (Rtune 156 Ω, mirrors of 128 and 512 fins), and the level-shift follower at four times.

The noise bench at ss (`signoff sim signoff/duffel_clock.toml noise --corner ss` on commit 367426e, band 0, Vc = 0.3472 V, loop bandwidth 6.44 MHz) then estimates 3.12 ps rms: ring 2.75, R1 1.44, pump 0.22, DTC 0.20 and quantization 0.15 ps. The bias cell gives 1% of the ring's part. The rest comes from the tuning mirrors (tune_p, tune_n and tune_copy, 1.1 ps each), the follower (0.77 ps), the filter resistor (0.75 ps) and the fixed header's own channel (0.63 ps). At tt and about 4.5 GHz the ring's supply current rose from 3.18 to 3.92 mA (ring bench), 0.52 mW more.
