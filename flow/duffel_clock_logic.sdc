# Logic constraints

# Times in ps and loads in fF, as the kit's Liberty
set reference_period 4000
set divided_search_period 1000

# Reference clock
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]

# Delayed reference from the DTC
# ref_d is ref_clk through the DTC, 0 to 1.0 ns later. Time it at no delay: a later ref_d only
# adds setup time to the paths from ref_clk and leaves their hold at least 1 ns. A latency
# window on one clock would also split its own launch and capture edges.
create_clock -name ref_d -period $reference_period [get_ports ref_d]

# Divided clock
# At lock clk_div rises with ref_d. During band search it runs up to 10 GHz / 10 at ff, so its
# own registers are held to that period below.
create_clock -name clk_div -period $reference_period [get_ports clk_div]

# Edges and margins
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Count at the fastest search rate
# A tighter bound on every clk_div register path covers the edge counter at its highest rate.
set_max_delay $divided_search_period -from [get_clocks clk_div] -to [all_registers -clock clk_div -data_pins]

# Bound the Gray count into ref_clk
# The two-flop synchroniser takes the count; its bits must skew less than one clk_div period.
set_max_delay $divided_search_period -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks ref_clk]

# Bound the configuration into clk_div
# The word and the accumulator's reset change only while the sequencer holds the accumulator.
set_max_delay $reference_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_div]

# Bound the residue into the code register
# At lock the residue changes as clk_div rises with ref_d and is taken half a reference
# period later on the falling edge of ref_d. Count the trees, and keep 0.2 ns for the DTC's
# duty change and the skew at lock.
set_max_delay 1800 -from [get_clocks clk_div] -to [get_clocks ref_d]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks ref_d]

# Reset release is synchronised in each domain
set_false_path -from [get_ports rst_n]

# Drive and load the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# APB bus
# The bus outside takes 1.6 ns of the cycle before the inputs and 1.2 ns after the outputs.
# TRIM and OFFSET leave on the falling edge, so their read has 0.8 ns.
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock ref_clk -max 1600 $bus_inputs
set_input_delay -clock ref_clk -min 50 $bus_inputs
set_output_delay -clock ref_clk -max 1200 $bus_outputs
set_output_delay -clock ref_clk -min 0 $bus_outputs

# Sampler output
# early settles within 1.0 ns of the rising reference edge plus the sampler's 60 ps, and is
# taken on the falling edge.
set_input_delay -clock ref_clk -max 1200 [get_ports early]
set_input_delay -clock ref_clk -min 0 [get_ports early]

# Analog controls
set control_outputs [get_ports {en preset clk_gate band[*] icp[*] locked}]
set_output_delay -clock ref_clk -max 2000 $control_outputs
set_output_delay -clock ref_clk -min 0 $control_outputs

# Sampler trim and zero
# The trim and zero leave on the falling edge and must settle 1 ns before the next rising edge.
set_output_delay -clock ref_clk -clock_fall -max 3000 [get_ports {trim[*] sampler_zero}]
set_output_delay -clock ref_clk -clock_fall -min 0 [get_ports {trim[*] sampler_zero}]

# Divider ratio
# The divider takes the ratio within 1 ns of clk_div.
set_output_delay -clock clk_div -max [expr {$reference_period - 1000}] [get_ports {div_ctrl[*]}]
set_output_delay -clock clk_div -min 0 [get_ports {div_ctrl[*]}]

# DTC code
# The code must be in place 1 ns after the falling edge of ref_d, before the next rising
# reference edge enters the DTC.
set_output_delay -clock ref_d -clock_fall -max [expr {$reference_period - 1000}] [get_ports {dtc_code[*]}]
set_output_delay -clock ref_d -clock_fall -min 0 [get_ports {dtc_code[*]}]
