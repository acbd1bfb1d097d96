# Flow: the search-rate bound caught the divider ratio output

**Seen.** In the first full constraint set the floorplan's timing repair started at -3.3 ns and ended at -3.28 ns on the output `div_ctrl[2]`.

**Cause.** The bound that holds the clk_div registers to the 1 ns period of band search was written `-from [get_clocks clk_div] -to [get_clocks clk_div]`. It therefore also replaced the 1 ns budget of `div_ctrl`, whose output delay is counted on clk_div, with a 1 ns maximum delay from which the 3 ns output delay was then taken.

**Fix.** The bound ends on the data pins of the clk_div registers alone (`all_registers -clock clk_div -data_pins`), so `div_ctrl` keeps its own output budget.
