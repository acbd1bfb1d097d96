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

Not applied, because circuits/ is outside the noise bench's files. The noise data of the same run give:

| Change | Ring (ps) | Total (ps) |
|---|---|---|
| none | 10.22 | 10.32 |
| low-pass of 100 kHz on vbias_ring at the fixed header's gate | 6.19 | 6.35 |
| and the tuning path's noise power a quarter | 3.26 | 3.55 |
| and a sixteenth | 1.93 | 2.40 |

1. Filter vbias_ring at the fixed header's gate, for example about 200 kOhm into an 8 pF MOS capacitor, with the corner well below the loop bandwidth. The temperature tracking is at DC and passes. A 1.6 µs time constant would break the clock_gate bench's 3 ns start, so the filter needs a switch that shorts its resistor during start-up, or the header must be held at its bias while the ring is stopped.
2. Lower the tuning path's relative noise, which sits inside the loop and can't be filtered: run the tune branch at about four times its current with the header mirror at 5:1 instead of 20:1, and lengthen or degenerate tune_n, tune_copy and tune_p.

Both changes move the ring's tuning table and drift, so the ring, model and loop benches must be run again.
