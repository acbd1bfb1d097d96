# Static offset over +10 ps at ff with R and C +20% at code 13

**Seen.** The PFD and pump bench's fixed case at ff, -40 °C and 0.735 V with every resistor and capacitor at +20%, pump code 13 (the lowest that the pump law gives there) and the bench's seed 2 read +11.01 ps at Vc = 0.25 V down to +10.01 ps at 0.45 V (`make sim BENCH=pfd_cp CORNER=ff` on 7fd96b7, schematic). At code 18, the only code that `make crossings` runs, the same crossing reads within +8.87 ps.

**Cause.** Hand runs of the charge deck at the case on 7fd96b7 (schematic), each skew held four cycles:

- With no mismatch the offset is +4.49, +2.65, +1.09 and -0.12 ps at codes 13, 18, 26 and 40 (Vc = 0.35 V). That fits -2.3 ps plus 88 ps divided by the code: a fixed charge of about 82 aC a cycle that does not follow the pump current. The 88 ps grows with the steering switches: 48 with the sink switches at 4 fins, 70 with the source switches at 4 fins, 221 with all four at 16 fins. In the ss case the same fit gives 40 to 52 ps, so with no mismatch this case reads +4.8 ps at code 13 and the ss case +0.4 to -0.9 ps at code 15.
- Seed 2 adds +6.2 ps at Vc = 0.25 V. Drawn one device group at a time: the main source pair +1.95 ps (its rvt device alone +2.07 ps, from 2.64 mV), the replica source pair +0.81, the sink stack +0.65, the replica sink stack +1.00, the steering switches +1.32, the replica amplifier +0.06, the rest -0.39.

**Attempts, none kept.** Each was run at this case (seed 2, code 13, Vc = 0.25 V by hand, or the bench at ff) and at the fixed case at ss, -40 °C (Vc = 0.45 V), and then with the pump bench at the three corners and four crossings. Every run is on a copy of 9ac1535 with the change, whose circuits and pump and model benches 7fd96b7 keeps (the pfd_cp bench runs with 7fd96b7's bench), schematic; frac_spur_worst and lms_error come from the model bench, the real-number model on tables that it measured on the schematic:

| Attempt | This case (ps) | ss case (ps) | Why it was left out |
|---|---|---|---|
| 7fd96b7 as it stands | +10.99 | -9.00 | |
| 1. Larger current devices: the rvt device of the source, replica, diode and pre-bias pairs at 80 nm; at 256 fins; 80 nm with the sink stacks at 80 nm as well | +9.81; +10.32; +9.05 | -8.13; -8.39; -7.52 | pump_reference_ratio 5.70% at ss (4.16% before) and 13.34% at ss with R and C -20% (10.96%); pump_settling 24.76% at ff with R and C +20% (12.17%); pump_settling 3.21% at ff and 1.46% at tt (0.10% and 0.12%) |
| 2. Shorter reset overlap: the reset delay's inverters at 6 or 8 fins, from 4 | +10.48; +10.23 | -8.65; — | Still over +10 ps, and pump_gain_window 9.19% and 9.97% at ff, 125 °C, 0.665 V (6.56%) |
| 3. Smaller low-threshold sink switches: the pair and its replica copy at 4 slvt fins, dnb's pull-up at 4 fins to hold the source pulse as long | +8.31 to +8.98 (bench at ff) | -4.97 to -8.71 (bench at ss) | frac_spur_worst -38.57 dBc at tt, met at -40.55 before: LMS settles on G 122 against 123.79 at 1023/1024 (model bench at tt); -41.89 at ss and -39.41 at ff |

Attempt 3 held every other row that it was run against: the static offset at code 18 within +5.04 / -5.94 ps at the corners and +7.44 / -7.79 ps at the crossings, pump_gain_linearity at most 7.39%, the pump rows within a tenth of their figures at every crossing, and loop_start_hold 47.08, 45.54 and 49.37 µV at tt, ss and ff (68.03, 63.02 and 80.83 before). Eight variants of it (4 lvt fins with dnb's pull-up at 2 or 3 fins; 4 slvt fins with it at 3, 5 or 6 fins, or at 4 with dn's pull-up or dnb's pull-down resized; 5 slvt fins with it at 6) gave frac_spur_worst -39.87 or -38.57 dBc at tt in the model bench; two of them gave -35.54 dBc and lms_error 2.27 codes at ff, and one lms_error 2.46 codes at tt. A hand deck that fed the main source's dump current to the replica's node in place of the replica source read +3.78 ps here, but then the dump buffer carries the whole sink current: at ss, -40 °C and code 15 the bench's seed 8 read -39.34 ps, and -41.19 ps with the replica amplifier's input pair eight times wider, where dump sat at 67 mV.

**Status.** Open: static_offset_passives_max stays in `signoff/pending` at +11.01 ps. Attempt 3 gave the best figure, +8.98 ps. The LMS landing that it moves is the open item review_67.
