# Pump reference current at the slow corner

The bias cell's iref output feeds the pump's reference diode (32 fins at 40 nm, eight 1.25 µA units). It was a 1:1 copy of the beta multiplier's 10 µA. It is now a 7:8 copy of the beta multiplier plus a small current that falls with temperature, made like the ring's header reference: a sense device fed 1.25 µA from the beta multiplier holds a 65 kOhm resistor at its gate voltage through a follower, and a 1:4 PMOS mirror adds a quarter of the follower's current, about 0.6 µA at 25 °C, to iref. The ring's header reference and vbias_buf are unchanged.

## Seen

The pump bench missed the specification's ±15% on the pump current at ss only (pump bench on the schematic, `signoff sim <configuration> pump --corner ss`, previous bias cell): `icp_error_pct` was 18.52 at ss against 7.18 at tt and 7.39 at ff. The bias cell gave 11.43 µA at ss, 14.3% over its 10 µA, and 10.49 µA at tt and ff.

## Cause

The beta multiplier's current goes with the thermal voltage over the resistor, so it rises about 0.36 %/°C. At each corner's own temperature the resistor spread nearly cancels it (ff is cold with rscale 0.8, ss hot with rscale 1.2), but at ss the rise wins by 14%.

You cannot hold iref within ±5% over -40 to 125 °C at every corner with resistor-based currents alone. At a fixed temperature every such current moves with 1/rscale, ±20%. Computed from the beta multiplier's and the ring reference's currents in the deck below, the mix of the two that is flattest in temperature gives 10.3 µA at tt, 8.7 µA at ss and 12.9 µA at ff at every temperature, so it would fail the pump current at ff, and the best mix over all corners and temperatures still spreads ±20%. The fix therefore trims the three corners at their own temperatures with a small falling share and leaves most of the temperature rise in place.

Against 1.25 µA × code scaled by iref's ratio to 10 µA, the pump's own error at ss runs from +4.4% at code 6 and Vc = 0.25 V to -13.7% at code 30 and Vc = 0.45 V, where its source falls behind (pump bench at ss with a first version of this fix that gave 9.87 µA, which read 14.76%). An iref a few percent over 10 µA at ss centres the pump error, so iref is set to +4.4% there.

## Fix

The figures below come from a standalone DC deck of the bias cell, with the pump's reference diode and its enabled switch as the iref load and the buffer's 16-fin diode on vbias_buf, at the corner's process, supply and rscale (schematic).

iref in µA:

| Corner | -40 °C | 25 °C | 40 °C | 105 °C | 125 °C | At the corner's temperature, before | after |
|---|---|---|---|---|---|---|---|
| tt, before | 8.16 | 10.49 | 11.04 | 13.50 | 14.28 | 10.49 (+4.9%) | |
| tt, after | 7.83 | 9.79 | 10.25 | 12.33 | 12.99 | | 9.79 (-2.1%) |
| ss, before | 6.68 | 8.52 | 8.95 | 10.84 | 11.43 | 11.43 (+14.3%) | |
| ss, after | 6.44 | 7.99 | 8.35 | 9.94 | 10.44 | | 10.44 (+4.4%) |
| ff, before | 10.49 | 13.54 | 14.26 | 17.53 | 18.58 | 10.49 (+4.9%) | |
| ff, after | 10.02 | 12.60 | 13.21 | 15.98 | 16.87 | | 10.02 (+0.2%) |

The corner temperatures are 25 °C at tt, 125 °C at ss and -40 °C at ff. The rise from 40 to 105 °C at tt fell from 0.36 to 0.33 %/°C of the 25 °C current.

Ring header reference current (through its 16-fin diode) and vbias_buf, same deck:

| Corner and temperature | Ring current before (µA) | after (µA) | vbias_buf current before (µA) | after (µA) |
|---|---|---|---|---|
| ss, 40 °C | 15.5081 | 15.5081 | 8.904 | 8.904 |
| ss, 105 °C | 13.1940 | 13.1940 | 10.769 | 10.769 |
| ff, 40 °C | 21.4834 | 21.4834 | 14.204 | 14.204 |
| ff, 105 °C | 18.1575 | 18.1575 | 17.446 | 17.446 |

Start-up, in a transient of the same deck with en low, high at 20 ns, low at 80 ns and high at 120 ns, at each corner's process, supply and temperature: iref reaches 9.79 µA at tt, 10.44 µA at ss and 10.02 µA at ff after both rising edges, and crosses 9 µA within 0.4 ns of the second edge at each corner.

Pump bench, schematic (`signoff sim build/configs/duffel_clock_iref.toml pump --corner tt`, and `ss`, `ff`):

| Corner | icp_error_pct before | after | settle_error_pct after | gain_error_pct after |
|---|---|---|---|---|
| tt | 7.18 | 5.31 | 0.093 | 5.36 |
| ss | 18.52 | 11.34 | 0.145 | 5.08 |
| ff | 7.39 | 2.77 | 0.114 | 6.84 |

Detector and pump bench at ss, schematic (`signoff sim build/configs/duffel_clock_iref.toml pfd_cp --corner ss`):

| Figure | before | after |
|---|---|---|
| offset_max_ps | 4.745 | 5.106 |
| offset_min_ps | -5.761 | -5.545 |
| gain_error_pct | 5.25 | 5.076 |
