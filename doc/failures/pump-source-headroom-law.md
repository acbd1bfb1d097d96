# Pump source short at ss with the reference on its law

**Seen.** With the bias cell's reference on its temperature law, the pump bench at ss (`signoff sim signoff/duffel_clock.toml pump --corner ss`, 4d38839, schematic) gave pump_current 17.55% against 15: at code 30 and Vc = 0.45 V the source delivered 30.92 µA and the sink 32.87 µA against 35.4 µA from the pump's own reference of 9.43 µA. At ss with R and C at -20% (iref 14.33 µA) the source fell 24% short at the same point, sink and source 12% apart. The bench no longer stops there.

**Cause.** The old reference sat 4.4% high at ss to cover this shortfall (`doc/failures/pump-reference-temperature.md`). At 0.665 V and 125 °C the four-high source stack and its diode copy run out of headroom above Vc = 0.45 V at the highest codes, and the DAC's diode stack squeezes the DAC devices.

**Fix.** None kept. Doubling the fins of the diode, source, replica source and pre-bias source stacks (64 to 128) gave pump_current 11.42% and ratio_error_pct 6.08% at ss, but pump_settling rose from 0.73% to 7.82%, the sink 4 ns after the enable, from the doubled capacitance on pd (same command, uncommitted copy). The pump's source needs its headroom mended without slowing pd; listed in `signoff/pending`.

Two more attempts widened the steering switches instead, to take their drop out of the source's headroom (copies of ccf93b5, schematic). The source switches and their replica at 32 fins with iref 2% lower gave pump_current 13.36% at ss and 14.07% at ff, but static_offset_max 11.49 ps at tt (`make sim BENCH=pfd_cp CORNER=tt`): the source switch's charge no longer matched the sink's. The sink switches at 32 fins as well gave 13.35% at ss, but static_offset_max 19.59 ps and pump_settling 1.35% at tt. Neither was kept.
