# Divider output at the first clock edge

**Seen.** The clock gate bench (band 0, Vc = 0.35 V, ratio 16, VDD up with en low for 5 ns, clk_vco held high meanwhile, schematic) counted one clk_div edge too many at ff: at the first rising clk_vco edge after en, clk_div made a pulse of 5.9 ps that reached 0.572 V, and the next clk_div edge came 15 clk_vco edges later, after which every period held 16. clk_vco itself had no runt pulse, and its first high pulse was 114 ps wide against 82 ps in steady running. At tt and ss the count was exact, but the bench still counted one runt pulse on clk_div in each run. With the reworked ring header (band 0 at 4.81 GHz instead of 5.55 GHz at Vc = 0.35 V), tt showed the same fault: a pulse of 6.8 ps to 0.636 V at the first clk_vco rise, and one miscount.

**Cause.** In the divider's output flop the third stage has no keeper. A rerun of the same deck at ff with the divider's inner nodes saved (2 ps step) showed why. While clk_vco is low before the first edge, the output node zf floats, and it had sagged to 0.417 V. When clk_vco rises, the clocked pull-down of that stage conducts before the precharged middle node yf has discharged, so zf fell to 0.240 V and clk_div rose past VDD/2 until yf fell and zf recovered.

**Fix.** A weak keeper on zf (one fin at 40 nm each side, driven from clk_div), as the 2/3 cells have on their outputs, holds zf at the rail through the low phase. The clock gate bench then gave no divider runt and no miscount at tt (`make sim BENCH=clock_gate CORNER=tt`) and ff (`make sim BENCH=clock_gate CORNER=ff`), schematic.
