# Pump DAC starved by its bit switches

## Seen

The pump bench's static current fell behind the code at high codes. At ss, Vc = 0.25 V, the sink gave 8.67 µA at code 6 (7.5 µA nominal), 22.78 µA at code 18 (22.5) and 29.75 µA at code 30 (37.5), so `icp_error_pct` was 26.5 at ss (pump bench on the schematic, `signoff sim build/configs/duffel_clock_pump.toml pump --corner ss`).

## Cause

Each bit's PMOS switch sat between pd and the drain of its NMOS mirror device, with its gate pulled to ground. Its only gate drive was pd itself, 0.28 to 0.38 V, so at code 18 the switches dropped 0.18 V and left the mirror drains at 0.12 V (0.06 V at code 30), where the 40 nm devices are in triode. The higher the code, the lower pd and the larger the drop.

## Fix

Each bit is now switched by an NMOS device below its mirror device, driven by the register bit at the full supply, one fin for each 1.25 µA unit. The reference diode stands on a copy of the switch, held on by the enable, so that its drop matches the bits'. The code inverters went with the PMOS switches. At ss, Vc = 0.35 V, code 30 now gives 39.9 µA (37.5 µA nominal) and code 6 gives 8.8 µA (7.5 µA). Against 1.25 µA × code scaled by the reference current's own ratio to 10 µA, the pump's error runs from +3% at code 6 to -7% at code 30, where pd falls to 0.25 V, below the reference diode's 0.29 V.

| Corner | icp_error_pct before | after | Reference current (µA) |
|---|---|---|---|
| tt | 21.91 | 7.18 | 10.49 |
| ss | 26.48 | 18.52 | 11.43 |
| ff | 9.98 | 7.39 | 10.49 |

These are the pump bench on the schematic (`signoff sim build/configs/duffel_clock_pump.toml pump --corner tt`, and `ss`, `ff`), before in a copy of the tree with the previous pump.

What is left at ss comes from the reference: the bias cell delivers 11.43 µA at ss and 125 °C, 14.3% over its 10 µA, and the pump's own error adds 3.6% at code 6 and Vc = 0.25 V.

**Follow-up.** The NMOS bit switches were first driven straight from the icp pins, against the rule that every control input enters its block through the block's own inverter. Each bit now passes two inverters inside the pump, the second sized one fin for four switch fins. By hand after that change (`make sim BENCH=pump CORNER=ss` and `CORNER=ff`, schematic): pump_current 11.34% and 2.77%, pump_gain_window 5.11% and 7.09%, pump_settling 0.15% and 0.11%; `make sim BENCH=pfd_cp CORNER=ss`: static offset +2.77 / -6.62 ps. tt was not rerun.
