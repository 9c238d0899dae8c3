# gelcol sequencer constraints

# Clock of 20 MHz (50 ns ticks)
set clk_period 50
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Inputs and outputs
set inputs [all_inputs -no_clocks]
set_input_delay 10 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_output_delay 10 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
