# Pump source short at ss with the reference on its law

**Seen.** With the bias cell's reference on its temperature law, the pump bench at ss (`signoff sim signoff/duffel_clock.toml pump --corner ss`, 4d38839, schematic) gave pump_current 17.55% against 15: at code 30 and Vc = 0.45 V the source delivered 30.92 µA and the sink 32.87 µA against 35.4 µA from the pump's own reference of 9.43 µA. At ss with R and C at -20% (iref 14.33 µA) the source fell 24% short at the same point, sink and source 12% apart. The bench no longer stops there.

**Cause.** The old reference sat 4.4% high at ss to cover this shortfall (`doc/failures/pump-reference-temperature.md`). At 0.665 V and 125 °C the four-high source stack and its diode copy run out of headroom above Vc = 0.45 V at the highest codes, and the DAC's diode stack squeezes the DAC devices.

**Attempts not kept.** Doubling the fins of the diode, source, replica source and pre-bias source stacks (64 to 128) gave pump_current 11.42% and ratio_error_pct 6.08% at ss, but pump_settling rose from 0.73% to 7.82%, the sink 4 ns after the enable, from the doubled capacitance on pd (same command, uncommitted copy). The source switches and their replica at 32 fins with iref 2% lower gave pump_current 13.36% at ss and 14.07% at ff, but static_offset_max 11.49 ps at tt (`make sim BENCH=pfd_cp CORNER=tt`): the source switch's charge no longer matched the sink's. The sink switches at 32 fins as well gave 13.35% at ss, but static_offset_max 19.59 ps and pump_settling 1.35% at tt (copies of ccf93b5, schematic).

**Fix.** The four-high stacks of 64 rvt fins in the source, its diode, its replica and the pre-bias source are now self-cascode pairs of the same gate area: a 128-fin rvt device at the supply and a 128-fin slvt device below it on the same gate. The slvt device holds the rvt device's drain steady, so the pair keeps its current with about 0.15 V across it. At ss, code 30 and Vc = 0.45 V the source now delivers 33.9 µA against 35.4 µA (4.2% short, 12.6% before). The pump's DAC was cascoded in the same change (failure note "Pump DAC current following pd"), and its replica loop sped up (failure note "Pump sink slow after en with self-cascode sources"). Pump bench on 4701f51 (`make sim BENCH=pump CORNER=ss`, and tt, ff; schematic):

| Corner | pump_current (%) before | after | pump_reference_ratio (%) before | after | pump_settling (%) after |
|---|---|---|---|---|---|
| tt | 3.54 | 0.59 | 3.41 | 0.52 | 0.26 |
| ss | 17.55 | 9.66 | 12.57 | 4.16 | 0.33 |
| ff | 15.79 | 13.62 | 2.20 | 0.31 | 0.11 |

`make sim BENCH=pfd_cp` on the same commit gave static offsets of +5.76/-5.07, +4.66/-7.08 and +6.45/-2.98 ps at tt, ss and ff (+4.58/-3.61, +3.33/-6.04 and +6.02/-2.50 before): the 128-fin current device carries more threshold spread than the four-high stack's 256 fins in series.
