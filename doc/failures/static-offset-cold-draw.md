# Static offset past -10 ps at ss, -40 °C with one mismatch draw

**Seen.** The pfd_cp bench's fixed case (ss process, 0.665 V and passives at +20%, -40 °C, pump
code 15, every device of pfd, charge_pump, cp_buffer and bias drawn from
`numpy.random.default_rng(1000 + k)` for the k-th cell, each skew held four cycles and solved on
the mean of the last three) read -5.42, -6.75, -8.42, -9.91 and -11.20 ps at Vc = 0.25 to 0.45 V
against the limit of -10 ps (`make sim BENCH=pfd_cp CORNER=ss` on 3d0658e, schematic). The ten
seeds of the bench at ss (125 °C, code 18) stayed within +4.66 and -7.08 ps.

**Cause.** The margin. The same draw on one group of devices at a time, at Vc = 0.45 V (hand runs
of the bench's charge deck on the cells of 3d0658e, 12 cycles held, mean of the last three, reltol
3e-3, schematic; no make target):

| Drawn on | Offset (ps) |
|---|---|
| nothing | -0.82 |
| pfd | -1.35 |
| charge_pump | -7.03 |
| of it, the replica source pair alone | -4.67 |
| of it, the replica sink stack alone | -1.41 |
| of it, the main sink stack, the amplifier, the pre-bias copy or the DAC alone | -0.90 to -1.07 |
| cp_buffer | -4.20 |
| of it, the load mirror alone | -3.15 |
| of it, the input pair alone | -1.98 |
| bias | -0.75 |
| all four cells | -11.02 |

Two mechanisms add. The source pairs' 128-fin rvt devices run at 0.1 µA a fin, in weak inversion,
where gm/Id is about 38 per volt at -40 °C: σ of (source - sink)/Icp is 11.8% at ss, -40 °C, Vc
= 0.45 V and code 15, 3.9 ps over the 33 ps reset overlap (hand dc runs of the pump, bias cell
and buffer of 3d0658e, one device at a time, schematic; no make target). And the draw puts dump about 20 mV below vc (a linear sum of dc sensitivities), 2.3 σ of the buffer's 8.7 mV: each steering switch
shares the charge of the source and sink drains between dump and vc, about 0.17 ps a mV at code 15.

**Attempts at the case.**

| Attempt | Case at Vc = 0.45 V | Kept |
|---|---|---|
| Buffer input pair 256 fins; load mirror and output device slvt at 320 nm (8 and 96 fins), in strong inversion | -9.14 ps (hand run of the charge deck on a copy of 3d0658e, reltol 3e-3) | no: at 125 °C and Vc = 0.25 V the input pair left saturation, σ 11.8 mV at ss and 8.4 mV at ff (hand dc runs) |
| Buffer input pair, load mirror, tail and Miller capacitor all eight times, output stage kept | -8.99 ps (bench at ss on 0fee07e) | yes |

**Fix.** The buffer's first stage now runs eight times its current (40 µA) in eight times its
width, so every device keeps its current density and its headroom, and σ of dump less vc falls
from 8.7 to 3.1 mV at ss, -40 °C (3.0 to 3.4 mV at every corner, both ends of Vc and both
temperatures; hand dc runs of the buffer of 0fee07e with the bias cell, schematic). The closed
buffer peaks by at most 0.03 dB from vc to dump at the corners, at -40 and 125 °C with the
passives at both ends and at both ends of Vc, and its bandwidth stays within 22 to 61 MHz (hand
ac runs of the same deck). With it the case reads -4.03, -5.10, -6.40, -7.80 and -8.99 ps, and
the seeds at ss +4.23 and -6.63 ps (bench at ss on 0fee07e). At the crossings the static offset
is within +8.87 and -7.71 ps (11.02 ps at ff with R and C +20% before), and pump_settling at ss,
-40 °C and at ff with R and C +20% reads 26.16% and 12.17% against 25.85% and 11.99%, both open
(the four `make crossings` cases of the pump, pfd_cp, spur and model_gain benches on 0fee07e).

The case's four-cycle hold is settled: the same case with one skew held 12 cycles and solved on
the mean of the last three, reltol 1e-3, read -8.93 ps at Vc = 0.45 V against the bench's -8.99
ps, and cycles 1 to 11 of a held skew stayed within 0.5 aC, 0.04 ps (hand run of the charge deck
on 3a4a40e, schematic).

The source pairs are not changed: wider pairs slow pd at the enable and longer ones take the
headroom of code 30, each against an open row (design review, findings 52 and 53). The case
keeps 1.0 ps of margin.
