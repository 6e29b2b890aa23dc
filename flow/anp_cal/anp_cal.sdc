# anp_cal timing constraints
current_design anp_cal

# Reference clock, 500 MHz
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Inputs
# tx_en changes 0.3 ns after a rising edge in the benches. cmp comes from the comparator's SR
# latch a few hundred ps after cmp_clk, which leaves this register on a rising edge.
set inputs [get_ports {tx_en cmp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n tx_en cmp}]
set_input_delay -clock clk -max 0.8 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# Asynchronous reset
# rst_n only clears the two synchroniser flops, at any time, and their output is released on a
# clock edge. The paths from rst_n are false, and the synchroniser's output to every other
# flop's reset pin is timed by the recovery and removal checks.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs into the analog blocks and the generator's input register
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 0.6 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
