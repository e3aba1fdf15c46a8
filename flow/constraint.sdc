current_design sh_sequencer

set clk_period 5.0
set port_delay 1.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays count from the clk pin
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay $port_delay -clock clk [get_ports {start gate_delay[*] int_len[*]}]

# rst_n may be asserted at any time but must be released in step with clk (by a reset
# synchroniser ahead of the block), so it gets the same input delay and OpenSTA checks
# recovery and removal at every register
set_input_delay $port_delay -clock clk [get_ports rst_n]

# largest channel load: clr into sg13g2_inv_4 and sh into two sg13g2_inv_2, with wiring
set_output_delay $port_delay -clock clk [all_outputs]
set_load 0.015 [all_outputs]
