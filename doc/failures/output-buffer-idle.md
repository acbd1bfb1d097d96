# Output buffer with the ring stopped

**Seen.** The clock gate bench (band 0, Vc = 0.35 V, VDD up with en low for 5 ns, schematic, tt) run on the first output buffer held clk_vco and clk_out at the high rail (0.5 mV from it, no crossing of VDD/2), but the buffer drew 22.3 µA from its supply while en was low, 15.6 µW with nothing running. Its gate input was not connected, so clk_out never stopped when clk_gate fell.

**Cause.** The feedback resistor holds the first inverter at its own threshold whether or not the ring runs, so both of its devices conduct. Which rail the later stages reach depends only on the small offset between their thresholds and the first one's, so the idle level is not set by design.

**Fix.** en enters through the block's own inverter and opens a header above the first inverter's pull-up, while a pull-down holds its output, and through the resistor its input, at ground. No current flows (0.009 µA at tt), and clk_vco and clk_out sit at a rail by design. The gate is a flop that samples clk_gate on the falling clock edge and feeds a NAND with the clock; en low resets it, so clk_out stays low until the first falling edge after en samples clk_gate.

A first version of the fix held clk_vco low instead. The divider's output flop then has no driven output stage, and clk_div floated at 0.25 to 0.34 V while en was low and crossed VDD/2 once at the first clk_vco edge, a miscount of one at tt. Holding clk_vco high lets the flop drive its output while the ring is stopped, and the count was then exact at tt and ss.
